# Guard rings: closed tap rings with contacts up to metal1

# Draw a closed ring whose inner edge is the box x0 y0 x1 y1. Returns the
# outer and inner boxes, the width of a side and the metal1 rectangle that
# carries the ring's label.
proc kindred::ring_draw {kind x0 y0 x1 y1} {
    if {$kind eq "ptap"} {
        set tap psd
        set cont psc
    } else {
        set tap nsd
        set cont nsc
    }
    set e [rule tap_cont_enclosure]
    set t [expr {[rule contact] + 2 * $e}]
    set ox0 [expr {$x0 - $t}]
    set oy0 [expr {$y0 - $t}]
    set ox1 [expr {$x1 + $t}]
    set oy1 [expr {$y1 + $t}]
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
    foreach layer [list $tap li m1] {
        foreach side $sides {
            paint_rect $layer {*}$side
        }
    }

    # cuts stop short of the corners, so that the vertical strips keep
    # their spacing to the horizontal ones
    set gap [expr {[rule contact_space] + $e}]
    set mgap [expr {[rule mcon_space] + $e}]
    foreach {layer space} [list $cont $gap mcon $mgap] {
        paint_rect $layer [expr {$ox0 + $e}] [expr {$oy0 + $e}] [expr {$ox1 - $e}] [expr {$y0 - $e}]
        paint_rect $layer [expr {$ox0 + $e}] [expr {$y1 + $e}] [expr {$ox1 - $e}] [expr {$oy1 - $e}]
        paint_rect $layer [expr {$ox0 + $e}] [expr {$y0 + $space}] [expr {$x0 - $e}] [expr {$y1 - $space}]
        paint_rect $layer [expr {$x1 + $e}] [expr {$y0 + $space}] [expr {$ox1 - $e}] [expr {$y1 - $space}]
    }
    if {$kind eq "ntap"} {
        set w [rule nwell_diff_enclosure]
        paint_rect nwell [expr {$ox0 - $w}] [expr {$oy0 - $w}] [expr {$ox1 + $w}] [expr {$oy1 + $w}]
    }
    return [dict create outer [list $ox0 $oy0 $ox1 $oy1] inner [list $x0 $y0 $x1 $y1] \
        width $t label [lindex $sides 0]]
}
