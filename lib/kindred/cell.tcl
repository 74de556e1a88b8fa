# Cell driver: public entry, stacked rows, straps between rows, ring, ports

# Public entry of every primitive: defaults, checks, then drawing. Nothing
# is drawn when a check fails.
proc kindred::make_cell {primitive params} {
    variable islands
    # the loaded technology, when run in Magic; ::tech fails there with an
    # empty message, so the magic namespace is named
    set kit [expr {[llength [info commands ::magic::tech]] ? [magic::tech name] : ""}]
    set allowed [expr {[info exists islands($primitive)] && $islands($primitive)}]
    set params [validate $params [${primitive}_defaults] $kit $allowed $primitive]
    set params [${primitive}_check $params]
    return [${primitive}_draw $params]
}

# Draw every row of the pattern, top row first, each centred on the cell's
# axis with the widest row at x = 0. Under rotation symmetry the lower half
# of the rows is the upper half turned by 180 degrees about the cell's
# centre, so that every shape lands on a shape of its own net. The rows
# stand at one pitch, so that a centroid counted in rows is a centroid in
# nm. Returns twice the axis (in nm, so that a half step stays exact) and
# the drawn rows.
proc kindred::place_rows {params} {
    variable xform
    variable dry
    variable extent
    set plans [dict get $params plans]
    set rotated [expr {[dict get $params symmetry] eq "rotation"}]
    set drawn [expr {$rotated ? [llength $plans] / 2 : [llength $plans]}]
    set plans [lrange $plans 0 [expr {$drawn - 1}]]

    # measure each row alone
    set boxes {}
    set widths {}
    set dry 1
    try {
        foreach plan $plans {
            set extent {}
            set xform {1 1 0 0}
            lappend widths [dict get [draw_row $params $plan 0] width]
            lappend boxes $extent
        }
    } finally {
        set dry 0
        set xform {1 1 0 0}
    }
    set extent {}
    set widest [tcl::mathfunc::max {*}$widths]

    # the pitch that keeps the row gap everywhere; across the middle of a
    # rotated pattern the last upright row faces its own turned image
    set gap [rule row_gap]
    set pitch 0
    for {set k 1} {$k < $drawn} {incr k} {
        set pitch [expr {max($pitch, [lindex $boxes $k 3] - [lindex $boxes $k-1 1] + $gap)}]
    }
    set wn [row_core $params]
    if {$rotated} {
        set pitch [expr {max($pitch, $wn - 2 * [lindex $boxes end 1] + $gap)}]
    }

    set rows {}
    set offsets {}
    set k 0
    foreach plan $plans width $widths {
        set tx [expr {($widest - $width) / 2}]
        set ty [expr {-$k * $pitch}]
        set xform [list 1 1 $tx $ty]
        lappend rows [draw_boxed_row $params $plan]
        lappend offsets [list $tx $ty]
        incr k
    }
    if {$rotated} {
        set centre2 [expr {2 * $ty + $wn - $pitch}]
        for {set k [expr {$drawn - 1}]} {$k >= 0} {incr k -1} {
            lassign [lindex $offsets $k] tx ty
            set xform [list -1 -1 [expr {$widest - $tx}] [expr {$centre2 - $ty}]]
            lappend rows [draw_boxed_row $params [lindex $plans $k]]
        }
    }
    set xform {1 1 0 0}
    return [list $widest $rows]
}

# Draw one row through the current transform. Returns what draw_row
# returns, with the box of the row's own shapes.
proc kindred::draw_boxed_row {params plan} {
    variable extent
    set outside $extent
    set extent {}
    set row [draw_row $params $plan 0]
    dict set row box $extent
    if {$outside ne ""} {
        set extent [bbox_of [list $outside $extent]]
    }
    return $row
}

# Height of a row's core, the span that a turned row takes the place of
proc kindred::row_core {params} {
    if {[dict get $params info kind] eq "res"} {
        return [expr {2 * [rule res_head] + [dict get $params ln] - [rule res_length_delta]}]
    }
    return [dict get $params wn]
}

# Every bus and gate of the drawn rows, by net in order of appearance:
# {bus RECT} or {gate {LEFT_PAD RIGHT_PAD}}. A row's buses may name a net
# more than once.
proc kindred::row_terminals {rows} {
    set terminals {}
    foreach row $rows {
        foreach {net rect} [dict get $row buses] {
            dict lappend terminals $net [list bus $rect]
        }
        dict for {net pads} [dict get $row gates] {
            dict lappend terminals $net [list gate $pads]
        }
    }
    return $terminals
}

# Run every terminal of one net out to x_left and x_right, each at its own
# height. Returns the heights reached. A gate pad runs on metal2 over the
# ring, or on thin metal1 through a window in the ring's metal1 where the
# ring was drawn with one at its height.
proc kindred::run_terminals {terminals x_left x_right {through 0}} {
    set heights {}
    foreach terminal $terminals {
        lassign $terminal kind shape
        if {$kind eq "bus"} {
            lappend heights [run_out $shape $x_left]
            run_out $shape $x_right
        } elseif {$through} {
            foreach pad $shape x [list $x_left $x_right] {
                lassign $pad x0 y0 x1 y1
                set yc [expr {($y0 + $y1) / 2}]
                thin_wire m1 [expr {($x0 + $x1) / 2}] $yc $x $yc
            }
            lappend heights [terminal_height $terminal]
        } else {
            lassign $shape left right
            lappend heights [run_out [lift_pad $left] $x_left]
            run_out [lift_pad $right] $x_right
        }
    }
    return $heights
}

# Draw a validated cell: its rows, the straps that join a net's buses and
# gates across rows, the ring, the dummy ties and the ports.
proc kindred::draw_cell {params} {
    variable extent
    variable diffusion
    set name [dict get $params name]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "kindred: cell $name exists already"
    }
    load $name -silent
    set extent {}
    set diffusion {}
    if {[shares_rows $params]} {
        lassign [place_shared_units $params] axis2 rows
    } else {
        lassign [place_rows $params] axis2 rows
    }
    set terminals [row_terminals $rows]
    set guard [dict get $params guard]
    set rail [net_of [dict get $params pins] [lindex [dict get $params letters] 0] b]

    # the order of the columns, and which two gate nets cross over
    set nets {}
    dict for {net list} $terminals {
        if {$net eq $rail && $guard ne "none"} continue
        if {[llength $list] < 2} continue
        lappend nets $net
    }
    set crossed {}
    if {[shares_rows $params]} {
        lassign [column_order $terminals $nets $rows] nets crossed
    }

    # ring close around the rows, so that it is the group's own
    set clear [rule ring_clearance]
    if {[dict get $params info kind] eq "res"} {
        set clear [expr {max($clear, [rule res_diff_space])}]
    }
    lassign $extent ex0 ey0 ex1 ey1
    set x0 [expr {$ex0 - $clear}]
    set y0 [expr {$ey0 - $clear}]
    set x1 [expr {$ex1 + $clear}]
    set y1 [expr {$ey1 + $clear}]
    set ring {}
    set edge [expr {min($ex0, $axis2 - $ex1)}]
    set sides [lmap row $rows {list $x0 $x1}]
    if {$guard ne "none"} {
        # the ring follows each row, so that it stands as close to a
        # narrow row as to a wide one
        check_reach $diffusion $x0 $y0 $x1 $y1
        set windows {}
        foreach net $crossed {
            foreach terminal [dict get $terminals $net] {
                lappend windows [terminal_height $terminal]
            }
        }
        set ring [ring_draw $guard [ring_bands [lmap row $rows {dict get $row box}] $clear] $windows]
        set sides [lmap band [dict get $ring bands] {lrange $band 0 1}]
        set half [expr {[dict get $ring width] / 2}]
        foreach row $rows side $sides {
            set own [row_terminals [list $row]]
            if {[dict exists $own $rail]} {
                lassign $side sx0 sx1
                run_terminals [dict get $own $rail] [expr {$sx0 - $half}] [expr {$sx1 + $half}]
            }
        }
        lassign [dict get $ring outer] ox0 oy0 ox1 oy1
        set edge [expr {min($ox0, $axis2 - $ox1)}]
    }

    # a net with more than one terminal gets a pair of metal1 columns, one
    # each side outside the ring, reached by metal2 runs over the ring
    set first [expr {$edge - [rule column_clearance] - [rule via1] / 2}]
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    set index 0
    foreach net $nets {
        if {$net in $crossed} {
            if {$net eq [lindex $crossed 0]} {
                set x_left [expr {$first - $index * [rule column_pitch]}]
                crossed_columns $terminals $crossed $x_left $axis2 [centre_y $rows]
                incr index 3
            }
            continue
        }
        set x_left [expr {$first - $index * [rule column_pitch]}]
        set heights [run_terminals [dict get $terminals $net] $x_left [expr {$axis2 - $x_left}]]
        set y_low [expr {[tcl::mathfunc::min {*}$heights] - $landing}]
        set y_high [expr {[tcl::mathfunc::max {*}$heights] + $landing}]
        column $x_left $y_low $y_high
        column [expr {$axis2 - $x_left}] $y_low $y_high
        incr index
    }

    # dummy gates and rail regions tie to the ring on li, from each side of
    # the ring in to the innermost tie point of that half of the row
    set c [expr {[rule contact] / 2}]
    foreach row $rows side $sides {
        lassign $side x0 x1
        set left {}
        set right {}
        foreach point [dict get $row ties] {
            lassign $point x y
            if {2 * $x <= $axis2} {
                dict lappend left $y $x
            } else {
                dict lappend right $y $x
            }
        }
        dict for {y xs} $left {
            paint_rect li $x0 [expr {$y - $c}] [tcl::mathfunc::max {*}$xs] [expr {$y + $c}]
        }
        dict for {y xs} $right {
            paint_rect li [tcl::mathfunc::min {*}$xs] [expr {$y - $c}] $x1 [expr {$y + $c}]
        }
    }

    # ports: one label a net, on its first bus or its first left gate pad
    set labelled {}
    foreach row $rows {
        foreach {net rect} [dict get $row buses] {
            if {$net in $labelled || ($net eq $rail && $ring ne "")} continue
            port_label $net m2 {*}$rect
            lappend labelled $net
        }
        dict for {net pads} [dict get $row gates] {
            if {$net in $labelled || ($net eq $rail && $ring ne "")} continue
            port_label $net m1 {*}[lindex $pads 0]
            lappend labelled $net
        }
    }
    if {$ring ne ""} {
        port_label $rail m1 {*}[dict get $ring label]
    }
    select top cell
    return $name
}

# Every device diffusion must lie within 15 um of a tap contact (LU.2 and
# LU.3). The ring's contacts run along its middle, and Magic measures the
# reach square, so the farthest point of a diffusion rectangle is the one
# nearest the ring's centre. Magic's full DRC counts the reach from the
# middle of the contact strip, not its inner edge: a quad at 14.99 um by
# that measure passes LU.2 and one at 15.08 um is flagged.
proc kindred::check_reach {rectangles x0 y0 x1 y1} {
    set e [expr {[rule tap_cont_enclosure] + [rule contact] / 2}]
    lassign [list [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]] cx0 cy0 cx1 cy1
    set xc [expr {($cx0 + $cx1) / 2.0}]
    set yc [expr {($cy0 + $cy1) / 2.0}]
    set worst 0
    foreach rectangle $rectangles {
        lassign $rectangle rx0 ry0 rx1 ry1
        set px [expr {min(max($xc, $rx0), $rx1)}]
        set py [expr {min(max($yc, $ry0), $ry1)}]
        set worst [expr {max($worst, min($px - $cx0, $cx1 - $px, $py - $cy0, $cy1 - $py))}]
    }
    if {$worst >= [rule tap_reach]} {
        fail guard "diffusion lies [format %.2f [expr {$worst / 1000.0}]] um from the\
            middle of the ring's contacts, not less than the [expr {[rule tap_reach] / 1000}] um a tap reaches\
            (LU.2, LU.3), so the rows need less width or height"
    }
}

proc kindred::write_views {cell out} {
    load $cell -silent
    gds write [file normalize [file join $out gds $cell.gds]]
    # save renames the cell after its path, so it comes last
    save [file normalize [file join $out mag $cell]]
}

# Height of a terminal's run: the middle of its bus or gate pad
proc kindred::terminal_height {terminal} {
    lassign $terminal kind shape
    if {$kind eq "gate"} {
        set shape [lindex $shape 0]
    }
    lassign $shape x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2}]
}

proc kindred::centre_y {rows} {
    set boxes [lmap row $rows {dict get $row box}]
    lassign [bbox_of $boxes] x0 y0 x1 y1
    return [on_grid [expr {($y0 + $y1) / 2.0}]]
}

# Column order of gate-sharing rows: the shortest span nearest the ring,
# so that a run seldom crosses another net's column. Two gate nets that
# each reach both halves of the cell would run side by side over the
# middle; they are returned as crossed, the one whose upper run is higher
# first.
proc kindred::column_order {terminals nets rows} {
    set centre [centre_y $rows]
    set keyed {}
    set gate_nets {}
    foreach net $nets {
        set heights [lmap terminal [dict get $terminals $net] {terminal_height $terminal}]
        lappend keyed [list [expr {[tcl::mathfunc::max {*}$heights] - [tcl::mathfunc::min {*}$heights]}] $net]
        set kinds [lsort -unique [lmap terminal [dict get $terminals $net] {lindex $terminal 0}]]
        if {$kinds eq "gate"
            && [tcl::mathfunc::max {*}$heights] > $centre
            && [tcl::mathfunc::min {*}$heights] < $centre} {
            lappend gate_nets [list [tcl::mathfunc::max {*}$heights] $net]
        }
    }
    set order [lmap pair [lsort -integer -index 0 $keyed] {lindex $pair 1}]
    set crossed {}
    if {[llength $gate_nets] == 2} {
        set pair [lmap item [lsort -integer -decreasing -index 0 $gate_nets] {lindex $item 1}]
        if {[crossing_fits $terminals $pair $centre]} {
            set crossed $pair
            set first [lsearch -exact $order [lindex $crossed 0]]
            set second [lsearch -exact $order [lindex $crossed 1]]
            set at [expr {min($first, $second)}]
            set order [lsearch -all -inline -not -exact $order [lindex $crossed 0]]
            set order [lsearch -all -inline -not -exact $order [lindex $crossed 1]]
            set order [linsert $order $at {*}$crossed]
        }
    }
    return [list $order $crossed]
}

# Whether two gate nets can cross over once at the centre with no run of
# one meeting a column of the other: every upper terminal of the first
# above every upper terminal of the second, and every lower terminal of
# the second below every lower terminal of the first.
proc kindred::crossing_fits {terminals pair centre} {
    foreach net $pair {
        set high($net) {}
        set low($net) {}
        foreach terminal [dict get $terminals $net] {
            set y [terminal_height $terminal]
            if {$y > $centre} {
                lappend high($net) $y
            } else {
                lappend low($net) $y
            }
        }
        if {$high($net) eq "" || $low($net) eq ""} {return 0}
    }
    lassign $pair first second
    return [expr {[tcl::mathfunc::min {*}$high($first)] > [tcl::mathfunc::max {*}$high($second)]
        && [tcl::mathfunc::min {*}$low($first)] > [tcl::mathfunc::max {*}$low($second)]}]
}

# Two gate nets crossed over in the middle of the cell, in three columns
# each side from x_left outwards: inner, middle and outer. The first net
# takes the outer column above the centre and the inner one below it,
# stepping across on metal1 through the middle column; the second takes
# the inner column above and the outer one below, and crosses the first
# on metal2 at the centre. Each net then runs as far as the other and
# never beside it.
proc kindred::crossed_columns {terminals crossed x_left axis2 centre} {
    set pitch [rule column_pitch]
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    set thin [expr {[rule m1_width] / 2}]
    set step [expr {$landing + [rule m1_space] + $thin}]
    set inner $x_left
    set middle [expr {$x_left - $pitch}]
    set outer [expr {$x_left - 2 * $pitch}]
    lassign $crossed first second
    foreach net $crossed {
        set high {}
        set low {}
        foreach terminal [dict get $terminals $net] {
            if {[terminal_height $terminal] > $centre} {
                lappend high $terminal
            } else {
                lappend low $terminal
            }
        }
        if {$net eq $first} {
            set upper $outer
            set lower $inner
        } else {
            set upper $inner
            set lower $outer
        }
        set up_heights [run_terminals $high $upper [expr {$axis2 - $upper}] 1]
        set down_heights [run_terminals $low $lower [expr {$axis2 - $lower}] 1]
        set top [tcl::mathfunc::max {*}$up_heights]
        set bottom [tcl::mathfunc::min {*}$down_heights]
        foreach sign {1 -1} {
            set mirror [expr {$sign < 0}]
            set x_up [expr {$mirror ? $axis2 - $upper : $upper}]
            set x_down [expr {$mirror ? $axis2 - $lower : $lower}]
            set x_mid [expr {$mirror ? $axis2 - $middle : $middle}]
            if {$net eq $first} {
                set y_up [expr {$centre + $step}]
                set y_down [expr {$centre - $step}]
                thin_wire m1 $x_up $y_up $x_up $top
                # the column below steps onto metal2 and back, so that this
                # net carries as many via1 landings as the other one's
                # crossing and the two weigh the same
                if {$y_down - $bottom < $pitch} {
                    error "kindred: the gate columns' crossing needs [expr {$pitch / 1000.0}] um\
                        below it, not [expr {($y_down - $bottom) / 1000.0}] um"
                }
                set hop [on_grid [expr {($bottom + $y_down) / 2.0}]]
                set hop_low [expr {$hop - $pitch / 2}]
                set hop_high [expr {$hop_low + $pitch}]
                thin_wire m1 $x_down $bottom $x_down $hop_low
                thin_wire m1 $x_down $hop_high $x_down $y_down
                via1_pad $x_down $hop_low
                via1_pad $x_down $hop_high
                thin_wire m2 $x_down $hop_low $x_down $hop_high
                thin_wire m1 $x_mid $y_down $x_mid $y_up
                thin_wire m1 $x_up $y_up $x_mid $y_up
                thin_wire m1 $x_down $y_down $x_mid $y_down
            } else {
                thin_wire m1 $x_up $centre $x_up $top
                thin_wire m1 $x_down $bottom $x_down $centre
                via1_pad $x_up $centre
                via1_pad $x_down $centre
                thin_wire m2 $x_up $centre $x_down $centre
            }
        }
    }
}

# A wire of the layer's least width from one point to another on one axis
proc kindred::thin_wire {layer x0 y0 x1 y1} {
    set half [expr {[rule ${layer}_width] / 2}]
    paint_rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}
