# Shared by the floating-shape cases: a free spot for a 0.3 um metal1 square
# inside the ring, left of the axis, whose mirror image is free as well
proc floating_spot {} {
    set side 60
    set clear 30
    lassign [shapes_box [shapes {psubdiff psubdiffcont}]] x0 y0 x1 y1
    lassign [centre2] sx
    set metal [shapes {metal1}]
    # inside the ring's tap and its metal1, which are 82 units wide
    set inner [expr {82 + $clear}]
    for {set y [expr {$y0 + $inner}]} {$y + $side + $inner <= $y1} {incr y 10} {
        for {set x [expr {$x0 + $inner}]} {2 * ($x + $side + $clear) <= $sx} {incr x 10} {
            set free 1
            foreach left [list $x [expr {$sx - $x - $side}]] {
                foreach shape $metal {
                    lassign $shape type a b c d
                    if {$a < $left + $side + $clear && $c > $left - $clear
                            && $b < $y + $side + $clear && $d > $y - $clear} {
                        set free 0
                        break
                    }
                }
                if {!$free} break
            }
            if {$free} {
                return [list $x $y [expr {$x + $side}] [expr {$y + $side}]]
            }
        }
    }
    error "no free spot for a floating square inside the ring"
}

# the spot's mirror image about the group's axis
proc mirrored {spot} {
    lassign [centre2] sx
    lassign $spot x0 y0 x1 y1
    return [list [expr {$sx - $x1}] $y0 [expr {$sx - $x0}] $y1]
}
