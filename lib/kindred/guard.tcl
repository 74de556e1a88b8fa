# Guard rings: closed tap rings with contacts up to metal1

# Width of a ring side: one contact with its tap enclosure on each side
proc kindred::ring_width {} {
    return [expr {[rule contact] + 2 * [rule tap_cont_enclosure]}]
}

# Draw a closed ring around a stack of bands, top band first. Windows are
# heights where the sides' metal1 opens for a metal1 run. Each band is
# {x0 x1 y0 y1}, the ring's inner edges beside one row, and each band's y0
# is the next band's y1. Where one band is narrower than the next, a step
# strip joins their sides. Returns the outer box, the bands, the width of
# a side and the metal1 rectangle that carries the ring's label.
proc kindred::ring_draw {kind bands {windows {}}} {
    if {$kind eq "ptap"} {
        set tap psd
        set cont psc
    } else {
        set tap nsd
        set cont nsc
    }
    set e [rule tap_cont_enclosure]
    set t [ring_width]
    set last [expr {[llength $bands] - 1}]
    for {set k 1} {$k <= $last} {incr k} {
        if {[lindex $bands $k-1 2] != [lindex $bands $k 3]} {
            error "kindred: ring band [expr {$k + 1}] does not meet band $k"
        }
    }

    # top and bottom strips, then a step strip wherever two bands differ;
    # horizontal strips own the corners
    lassign [lindex $bands 0] x0 x1 y0 y1
    set horizontal [list [list [expr {$x0 - $t}] $y1 [expr {$x1 + $t}] [expr {$y1 + $t}]]]
    lassign [lindex $bands end] x0 x1 y0 y1
    set label [list [expr {$x0 - $t}] [expr {$y0 - $t}] [expr {$x1 + $t}] $y0]
    lappend horizontal $label

    # vertical runs of each side, {x bottom top} with x the inner edge
    set vertical {}
    foreach index {0 1} sign {1 -1} {
        set runs {}
        for {set k 0} {$k <= $last} {incr k} {
            set x [lindex $bands $k $index]
            lassign [lindex $bands $k] - - by0 by1
            set top $by1
            if {$k > 0 && $sign * ($x - [lindex $bands $k-1 $index]) > 0} {
                # under a step strip of the wider band above
                set top [expr {$by1 - $t}]
            }
            set bottom $by0
            if {$k < $last} {
                set below [lindex $bands $k+1 $index]
                set inner [expr {$sign * ($x - $below)}]
                if {$inner > 0} {
                    # narrower than the band below: its step under this run
                    set bottom [expr {$by0 + $t}]
                    set a [expr {$below - $sign * $t}]
                    lappend horizontal [list [expr {min($a, $x)}] $by0 [expr {max($a, $x)}] $bottom]
                } elseif {$inner < 0} {
                    # wider than the band below: its step over that run
                    set a [expr {$x - $sign * $t}]
                    lappend horizontal [list [expr {min($a, $below)}] [expr {$by0 - $t}] \
                        [expr {max($a, $below)}] $by0]
                }
            }
            if {$top < $bottom} {
                error "kindred: ring band [expr {$k + 1}] is too short for its steps"
            }
            if {[llength $runs] && [lindex $runs end 0] == $x && [lindex $runs end 1] == $top} {
                lset runs end 1 $bottom
            } else {
                lappend runs [list $x $bottom $top]
            }
        }
        foreach run $runs {
            lassign $run x bottom top
            set a [expr {$x - $sign * $t}]
            lappend vertical [list [expr {min($a, $x)}] $bottom [expr {max($a, $x)}] $top]
        }
    }
    foreach layer [list $tap li m1] {
        foreach rect [concat $horizontal $vertical] {
            paint_rect $layer {*}$rect
        }
    }

    # cuts of the vertical runs stop short of the horizontal strips, so that
    # the two keep their spacing
    set gap [expr {[rule contact_space] + $e}]
    set mgap [expr {[rule mcon_space] + $e}]
    foreach {layer space} [list $cont $gap mcon $mgap] {
        foreach rect $horizontal {
            lassign $rect a b c d
            paint_rect $layer [expr {$a + $e}] [expr {$b + $e}] [expr {$c - $e}] [expr {$d - $e}]
        }
        foreach rect $vertical {
            lassign $rect a b c d
            if {$d - $b - 2 * $space < [rule contact]} continue
            paint_rect $layer [expr {$a + $e}] [expr {$b + $space}] [expr {$c - $e}] [expr {$d - $space}]
        }
    }

    # windows in the sides' metal1, where thin metal1 gate runs cross
    set half [expr {[rule m1_width] / 2 + [rule m1_space]}]
    set end [rule m1_mcon_end]
    foreach y $windows {
        foreach rect $vertical {
            lassign $rect a b c d
            if {$y - $half - [rule contact] - $end < $b || $y + $half + [rule contact] + $end > $d} {
                error "kindred: a gate run at y = $y nm meets a corner or step of the ring"
            }
            # a contact erased takes its metal1 with it, so the margins are
            # painted again
            erase_rect mcon $a [expr {$y - $half - $end}] $c [expr {$y + $half + $end}]
            erase_rect m1 $a [expr {$y - $half}] $c [expr {$y + $half}]
            paint_rect m1 $a [expr {$y - $half - $end}] $c [expr {$y - $half}]
            paint_rect m1 $a [expr {$y + $half}] $c [expr {$y + $half + $end}]
        }
    }
    set outer [bbox_of [concat $horizontal $vertical]]
    if {$kind eq "ntap"} {
        set w [rule nwell_diff_enclosure]
        lassign $outer ox0 oy0 ox1 oy1
        paint_rect nwell [expr {$ox0 - $w}] [expr {$oy0 - $w}] [expr {$ox1 + $w}] [expr {$oy1 + $w}]
    }
    return [dict create outer $outer bands $bands width $t label $label]
}

# Bands of a ring around rows, top row first, each row given by its own
# box: the ring stands clear of each row by the same clearance. Where two
# neighbouring rows' sides differ by less than a ring width, both take the
# wider side, so that no step is shorter than the ring is wide. A step
# strip lies beside the narrower row, clear of the wider one.
proc kindred::ring_bands {boxes clear} {
    set t [ring_width]
    set lefts [lmap box $boxes {expr {[lindex $box 0] - $clear}}]
    set rights [lmap box $boxes {expr {[lindex $box 2] + $clear}}]
    set last [expr {[llength $boxes] - 1}]
    set changed 1
    while {$changed} {
        set changed 0
        for {set k 0} {$k < $last} {incr k} {
            foreach name {lefts rights} pick {min max} {
                set a [lindex [set $name] $k]
                set b [lindex [set $name] $k+1]
                if {$a != $b && abs($a - $b) < $t} {
                    set side [expr {$pick eq "min" ? min($a, $b) : max($a, $b)}]
                    lset $name $k $side
                    lset $name $k+1 $side
                    set changed 1
                }
            }
        }
    }

    set edges [list [expr {[lindex $boxes 0 3] + $clear}]]
    for {set k 0} {$k < $last} {incr k} {
        set upper [expr {[lindex $lefts $k] - [lindex $lefts $k+1]}]
        set upper_right [expr {[lindex $rights $k+1] - [lindex $rights $k]}]
        if {($upper > 0) != ($upper_right > 0) || ($upper < 0) != ($upper_right < 0)} {
            error "kindred: rows [expr {$k + 1}] and [expr {$k + 2}] are not centred on one axis"
        }
        set above [lindex $boxes $k 1]
        set below [lindex $boxes $k+1 3]
        if {$upper > 0} {
            # the upper row is narrower: the step stands clear of the lower row
            lappend edges [expr {$below + $clear}]
        } elseif {$upper < 0} {
            lappend edges [expr {$above - $clear}]
        } else {
            lappend edges [on_grid [expr {($above + $below) / 2.0}]]
        }
    }
    lappend edges [expr {[lindex $boxes end 1] - $clear}]
    set bands {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend bands [list [lindex $lefts $k] [lindex $rights $k] [lindex $edges $k+1] [lindex $edges $k]]
    }
    return $bands
}
