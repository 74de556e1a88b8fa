# Rows that share their gates: every finger of the upper row of a pair
# carries the gate net of the finger below it, so each poly finger runs
# through both rows and one bar joins a group in both.

# Whether the rows of a mirror pattern can be drawn two by two on shared
# gates: an even count, and in every pair the same fingers, gate nets and
# region widths, with no bus net in both rows.
proc kindred::can_share_rows {params} {
    if {[dict get $params symmetry] ne "mirror"} {return 0}
    if {[dict get $params info kind] ne "mos"} {return 0}
    set plans [dict get $params plans]
    if {[llength $plans] % 2} {return 0}
    set ln [dict get $params ln]
    set width ""
    foreach {upper lower} $plans {
        set a [row_spans $upper $ln]
        set b [row_spans $lower $ln]
        foreach key {region_spans finger_spans columns sides width} {
            if {[dict get $a $key] ne [dict get $b $key]} {return 0}
        }
        if {$width ne "" && [dict get $a width] != $width} {return 0}
        set width [dict get $a width]
        foreach one [dict get $a fingers] other [dict get $b fingers] {
            if {[dict get $one kind] ne [dict get $other kind]} {return 0}
            if {[dict get $one net] ne [dict get $other net]} {return 0}
        }
        set rail [dict get [lindex [dict get $a fingers] 0] net]
        foreach net [dict get $a regions] {
            if {$net ne $rail && $net in [dict get $b regions]} {return 0}
        }
    }
    return 1
}

proc kindred::shares_rows {params} {
    return [expr {[dict exists $params shared] && [dict get $params shared]}]
}

# Gate nets of a pair of rows from its lower row's plan: the net of the
# outermost device finger, whose bars take the gap, and the other one
proc kindred::unit_gate_nets {plan} {
    set gap ""
    set inner ""
    foreach island [dict get $plan islands] {
        foreach finger [dict get $island fingers] {
            if {[dict get $finger kind] ne "device"} continue
            set net [dict get $finger net]
            if {$gap eq ""} {
                set gap $net
            } elseif {$net ne $gap} {
                set inner $net
            }
        }
    }
    return [list $gap $inner]
}

# Fold the row plans two by two. The gate net of a row's end units keeps
# its bars between the two diffusions; the other gate net's bars face the
# middle of the cell, and the dummy bars face its edge. A gap net's metal1
# stops at the outermost bars on each side, and its two halves are joined
# by its own inner bars in another pair of rows. Where it has none
# (ABBA DCCD DCCD ABBA), its gap metal1 runs whole from pad to pad.
proc kindred::shared_units {plans} {
    set units {}
    set count [expr {[llength $plans] / 2}]
    set inner_nets {}
    foreach {upper lower} $plans {
        lappend inner_nets [lindex [unit_gate_nets $lower] 1]
    }
    set k 0
    foreach {upper lower} $plans {
        set inner [expr {2 * $k < $count ? "bottom" : "top"}]
        set whole [expr {[lindex [unit_gate_nets $lower] 0] ni $inner_nets}]
        lappend units [dict create upper $upper lower $lower inner $inner whole $whole]
        incr k
    }
    return $units
}

# Distance from a diffusion edge to the nearest bus track beyond the bars
proc kindred::bar_clearance {} {
    set half_bar [expr {[rule contact] / 2 + [rule pc_poly_enclosure]}]
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    return [expr {[rule pc_center] + $half_bar + [rule m1_space] + $landing}]
}

# Draw a pair of gate-sharing rows, the lower diffusion from y0, without
# their buses. The end net's bars sit in the gap and leave it sideways,
# each side's li ending at that side's innermost contact, so it never runs
# beside the other gate net. The inner net's bars and its li bus sit
# outside the diffusions on the side that inner names, the dummy bars on
# the other. Returns the row result and the strips of the upper and lower
# row.
proc kindred::draw_shared_unit {params unit y0} {
    set info [dict get $params info]
    set wn [dict get $params wn]
    set ln [dict get $params ln]
    set pc [rule pc_center]
    set endcap [rule poly_endcap]
    set upper [row_spans [dict get $unit upper] $ln]
    set lower [row_spans [dict get $unit lower] $ln]
    set width [dict get $lower width]
    set low0 $y0
    set low1 [expr {$y0 + $wn}]
    set gap_y [expr {$low1 + $pc}]
    set high0 [expr {$low1 + 2 * $pc}]
    set high1 [expr {$high0 + $wn}]

    foreach island [dict get $lower islands] {
        lassign $island x0 x1
        paint_rect [dict get $info diff] $x0 $low0 $x1 $low1
        paint_rect [dict get $info diff] $x0 $high0 $x1 $high1
    }

    set fingers [dict get $lower fingers]
    set spans [dict get $lower finger_spans]
    set gap_net [lindex [unit_gate_nets [dict get $unit lower]] 0]
    if {[dict get $unit inner] eq "bottom"} {
        set inner_y [expr {$low0 - $pc}]
        set dummy_y [expr {$high1 + $pc}]
    } else {
        set inner_y [expr {$high1 + $pc}]
        set dummy_y [expr {$low0 - $pc}]
    }

    # fingers through both rows, out to their bar where it lies outside
    foreach finger $fingers span $spans {
        lassign $span fx0 fx1
        set bottom [expr {$low0 - $endcap}]
        set top [expr {$high1 + $endcap}]
        if {[dict get $finger kind] eq "dummy"} {
            set bar $dummy_y
        } elseif {[dict get $finger net] ne $gap_net} {
            set bar $inner_y
        } else {
            set bar $gap_y
        }
        if {$bar < $low0} {
            set bottom $bar
        } elseif {$bar > $high1} {
            set top $bar
        }
        paint_rect poly $fx0 $bottom $fx1 $top
        paint_rect [dict get $info gate] $fx0 $low0 $fx1 $low1
        paint_rect [dict get $info gate] $fx0 $high0 $fx1 $high1
    }

    # bars, one a group of neighbouring fingers
    set ties {}
    set gap_contacts {}
    set inner_contacts {}
    set inner_net ""
    foreach group [finger_groups $fingers] {
        lassign $group key members
        lassign $key kind net
        set fx0 [lindex $spans [lindex $members 0] 0]
        set fx1 [lindex $spans [lindex $members end] 1]
        if {$kind ne "device"} {
            lappend ties [list [gate_bar $fx0 $fx1 $dummy_y $width] $dummy_y]
        } elseif {$net eq $gap_net} {
            lappend gap_contacts [gate_bar $fx0 $fx1 $gap_y $width]
        } else {
            set inner_net $net
            lappend inner_contacts [gate_bar $fx0 $fx1 $inner_y $width]
        }
    }

    # The gap holds no metal1, so the gap net's metal1 runs from each pad
    # onto its bars' contacts. The inner net's li is crossed by the strips
    # of the row beside it, so its metal1 stops short of the first strip.
    set gates [dict create $gap_net [gate_feeds $gap_y $width $gap_contacts [dict get $unit whole]]]
    if {$inner_net ne ""} {
        set feed [inner_feed $lower [tcl::mathfunc::min {*}$inner_contacts]]
        set c [expr {[rule contact] / 2}]
        paint_rect li [expr {$feed - $c}] [expr {$inner_y - $c}] \
            [expr {$width - $feed + $c}] [expr {$inner_y + $c}]
        dict set gates $inner_net [gate_feeds $inner_y $width [list $feed [expr {$width - $feed}]] 0]
    }

    # rail regions tie sideways at the middle of their diffusion
    foreach row [list $lower $upper] row_y [list $low0 $high0] {
        set yc [on_grid [expr {$row_y + $wn / 2.0}]]
        foreach side [dict get $row sides] span [dict get $row region_spans] {
            if {$side ne "rail"} continue
            lappend ties [list [expr {([lindex $span 0] + [lindex $span 1]) / 2}] $yc]
        }
    }

    return [dict create result [row_result $width {} $gates $ties] \
        upper [row_contacts $params $upper $high0 up] \
        lower [row_contacts $params $lower $low0 down] \
        sources [concat [row_sources $upper] [row_sources $lower]] \
        high1 $high1 low0 $low0 width $width \
        rails [lmap side [dict get $lower sides] span [dict get $lower region_spans] {
            expr {$side eq "rail" ? ([lindex $span 0] + [lindex $span 1]) / 2 : [continue]}
        }]]
}

# Gate pads at both ends of a pair of rows, each joined on thin metal1 to
# an mcon landing at every feed point on its side of the axis, or with
# whole, one wire from pad to pad. Returns the two pad rectangles.
proc kindred::gate_feeds {gy width feeds whole} {
    set left [lmap x $feeds {expr {2 * $x <= $width ? $x : [continue]}}]
    set right [lmap x $feeds {expr {2 * $x >= $width ? $x : [continue]}}]
    if {$left eq "" || $right eq ""} {
        error "kindred: a gate net at y = $gy nm has no feed on one side of the axis"
    }
    set c [expr {[rule contact] / 2}]
    set side [expr {$c + [rule m1_mcon_side]}]
    set end [expr {$c + [rule m1_mcon_end]}]
    foreach x $feeds {
        paint_rect mcon [expr {$x - $c}] [expr {$gy - $c}] [expr {$x + $c}] [expr {$gy + $c}]
        paint_rect m1 [expr {$x - $end}] [expr {$gy - $side}] [expr {$x + $end}] [expr {$gy + $side}]
    }
    set x_left [expr {-[pad_offset]}]
    set x_right [expr {$width + [pad_offset]}]
    if {$whole} {
        thin_wire m1 $x_left $gy $x_right $gy
    } else {
        thin_wire m1 $x_left $gy [tcl::mathfunc::max {*}$left] $gy
        thin_wire m1 [tcl::mathfunc::min {*}$right] $gy $x_right $gy
    }
    set t [expr {[rule m1_width] / 2}]
    return [lmap x [list $x_left $x_right] {
        list [expr {$x - $t}] [expr {$gy - $t}] [expr {$x + $t}] [expr {$gy + $t}]
    }]
}

# Left feed point of an inner gate net: an mcon landing one metal1 space
# short of the first strip that crosses its li, not beyond the pad and
# not past its leftmost contact
proc kindred::inner_feed {spans contact} {
    set c [expr {[rule contact] / 2}]
    set first ""
    foreach side [dict get $spans sides] span [dict get $spans region_spans] \
            count [dict get $spans columns] {
        if {$side eq "rail"} continue
        set first [lindex [column_xs $span $count] 0]
        break
    }
    if {$first eq ""} {
        error "kindred: a row without strips has no inner gate feed"
    }
    set x [expr {$first - $c - [rule m1_mcon_side] - [rule m1_space] - [rule m1_mcon_end] - $c}]
    return [expr {min(max($x, -[pad_offset]), $contact)}]
}

# Tracks between the lower row of one pair (strips down) and the upper row
# of the next (strips up), top first. A net at the same regions in both
# rows (their common source) gets one track and strips that run through
# from row to row. Two nets that swap regions between the rows (their
# drains) take three tracks, the first net above and below the second, so
# that no strip from above meets one from below; the first net's two
# tracks are joined by metal1 over the rail regions. Any other net keeps a
# track of its own. Returns the tracks, the joined net, the through nets
# and the nets with a track of their own.
proc kindred::middle_plan {above below} {
    set from_above {}
    set from_below {}
    foreach strip $above {
        lassign $strip net side xs
        dict lappend from_above $net {*}$xs
    }
    foreach strip $below {
        lassign $strip net side xs
        dict lappend from_below $net {*}$xs
    }
    set through {}
    set swapped {}
    set own {}
    dict for {net xs} $from_above {
        if {![dict exists $from_below $net]} {
            lappend own $net
        } elseif {[lsort -integer $xs] eq [lsort -integer [dict get $from_below $net]]} {
            lappend through $net
        } else {
            lappend swapped $net
        }
    }
    dict for {net xs} $from_below {
        if {![dict exists $from_above $net]} {lappend own $net}
    }
    set joined ""
    if {[llength $swapped] == 2} {
        # the first net is the one whose strips from above reach the row end
        lassign $swapped a b
        set reach_a [tcl::mathfunc::min {*}[dict get $from_above $a]]
        set reach_b [tcl::mathfunc::min {*}[dict get $from_above $b]]
        if {$reach_b < $reach_a} {lassign [list $b $a] a b}
        set joined $a
        set tracks [concat $through [list $a.above $b $a.below] $own]
    } else {
        set tracks [concat $through $swapped $own]
        set own [concat $swapped $own]
    }
    return [list $tracks $joined $through $own]
}

# Draw the buses between two pairs: tracks from y_top down at the middle
# pitch. Returns the buses, one rectangle a net.
proc kindred::draw_middle {above below y_top width rails} {
    lassign [middle_plan $above $below] tracks joined through own
    set pitch [rule middle_pitch]
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    set y {}
    set k 0
    foreach track $tracks {
        dict set y $track [expr {$y_top - $k * $pitch}]
        incr k
    }
    # a strip from above must end above any strip from below at its x
    set reach {}
    foreach strip $above {
        lassign $strip net side xs
        if {$net in $through} continue
        set track [expr {$net eq $joined ? "$net.above" : $net}]
        foreach x $xs {
            dict set reach $x [lsearch -exact $tracks $track]
        }
    }
    foreach strip $below {
        lassign $strip net side xs
        if {$net in $through} continue
        set track [expr {$net eq $joined ? "$net.below" : $net}]
        foreach x $xs {
            if {[dict exists $reach $x] && [dict get $reach $x] >= [lsearch -exact $tracks $track]} {
                error "kindred: strips from the rows above and below meet at x = $x nm"
            }
        }
    }

    set c [expr {[rule contact] / 2}]
    set e [rule m1_mcon_side]
    set m [rule m1_mcon_end]
    set xs_of {}
    foreach strip $above {
        lassign $strip net side xs my0 my1
        set track [expr {$net eq $joined ? "$net.above" : $net}]
        set ty [dict get $y $track]
        if {$net in $through} {
            # down to the strip of the same regions in the row below
            set match [lsearch -inline -exact -index 2 $below $xs]
            if {$match eq "" || [lindex $match 0] ne $net} {
                error "kindred: no strip of $net below x = $xs"
            }
            set bottom [expr {[lindex $match 3] - $m}]
        } else {
            set bottom [expr {$ty - $landing}]
        }
        paint_rect m1 [expr {[lindex $xs 0] - $c - $e}] $bottom \
            [expr {[lindex $xs end] + $c + $e}] [expr {$my1 + $m}]
        foreach x $xs {
            via1_pad $x $ty
            dict lappend xs_of $track $x
        }
    }
    foreach strip $below {
        lassign $strip net side xs my0 my1
        if {$net in $through} continue
        set track [expr {$net eq $joined ? "$net.below" : $net}]
        set ty [dict get $y $track]
        paint_rect m1 [expr {[lindex $xs 0] - $c - $e}] [expr {$my0 - $m}] \
            [expr {[lindex $xs end] + $c + $e}] [expr {$ty + $landing}]
        foreach x $xs {
            via1_pad $x $ty
            dict lappend xs_of $track $x
        }
    }

    # the joined net's two tracks meet over the rail regions, or beyond the
    # outermost strips where the rows have none (no dummies)
    if {$joined ne ""} {
        set top [dict get $y $joined.above]
        set bottom [dict get $y $joined.below]
        set joins $rails
        if {$joins eq ""} {
            set edge [tcl::mathfunc::min {*}[lmap strip [concat $above $below] {lindex $strip 2 0}]]
            set reach [expr {max($c + $e, [rule via1] / 2)}]
            set x [expr {$edge - $reach - [rule m1_space] - [rule via1] / 2}]
            set joins [list $x [expr {$width - $x}]]
        }
        foreach x $joins {
            foreach track [list $joined.above $joined.below] {
                via1_pad $x [dict get $y $track]
                dict lappend xs_of $track $x
            }
            column $x [expr {$bottom - $landing}] [expr {$top + $landing}]
        }
    }

    set buses {}
    set tracks_of {}
    dict for {track xs} $xs_of {
        dict set tracks_of $track [list [dict get $y $track] down]
    }
    set placed [draw_buses $xs_of $tracks_of $width]
    dict for {track rect} $placed {
        set net [lindex [split $track .] 0]
        if {![dict exists $buses $net]} {
            dict set buses $net $rect
        }
    }
    return $buses
}

# Track count between a drawn pair's lower row and the next pair, whose
# upper row's strips are found without painting
proc kindred::middle_tracks {params lower next} {
    variable dry
    variable extent
    set saved $extent
    set dry 1
    try {
        set below [row_contacts $params [row_spans [dict get $next upper] [dict get $params ln]] 0 up]
    } finally {
        set dry 0
        set extent $saved
    }
    return [llength [lindex [middle_plan $lower $below] 0]]
}

# Place the pairs of a gate-sharing cell top first: each pair's upper row
# takes its buses above it, its lower row below it, and the lower row of
# one pair shares its tracks with the upper row of the next. Returns twice
# the axis and one row result a pair, the middle buses with the pair
# above them. A net of the top row can have a middle track as well (rows
# two and three of eight from different pairs), so a result's buses are
# net and rectangle pairs in which a net may appear twice.
proc kindred::place_shared_units {params} {
    variable extent
    set units [shared_units [dict get $params plans]]
    set pitch [rule middle_pitch]
    set clear [bar_clearance]
    set wn [dict get $params wn]
    set height [expr {2 * $wn + 2 * [rule pc_center]}]

    # the middle track count sets the distance between pairs, so the next
    # pair's upper strips are planned before it is placed
    set y0 0
    set drawn {}
    set last [expr {[llength $units] - 1}]
    set k 0
    foreach unit $units {
        set outside $extent
        set extent {}
        set drawn_unit [draw_shared_unit $params $unit $y0]
        dict set drawn_unit box_start $extent
        set extent [expr {$outside eq "" ? $extent : [bbox_of [list $outside $extent]]}]
        lappend drawn $drawn_unit
        if {$k < $last} {
            set next [middle_tracks $params [dict get $drawn_unit lower] [lindex $units $k+1]]
            set y0 [expr {$y0 - $next * $pitch - 2 * $clear - $height + $pitch}]
        }
        incr k
    }

    set rows {}
    set k 0
    foreach drawn_unit $drawn {
        set outside $extent
        set extent [dict get $drawn_unit box_start]
        set result [dict get $drawn_unit result]
        set width [dict get $drawn_unit width]
        set buses {}
        if {$k == 0} {
            set up_base [expr {[dict get $drawn_unit high1] + $clear}]
            set buses [row_buses [dict get $drawn_unit upper] [dict get $drawn_unit sources] \
                $up_base 0 $width]
        }
        if {$k == $last} {
            set down_base [expr {[dict get $drawn_unit low0] - $clear}]
            set buses [concat $buses [row_buses [dict get $drawn_unit lower] \
                [dict get $drawn_unit sources] 0 $down_base $width]]
        } else {
            set below [lindex $drawn $k+1]
            set middle [draw_middle [dict get $drawn_unit lower] [dict get $below upper] \
                [expr {[dict get $drawn_unit low0] - $clear}] $width \
                [dict get $drawn_unit rails]]
            set buses [concat $buses $middle]
        }
        dict set result buses $buses
        dict set result box $extent
        lappend rows $result
        set extent [expr {$outside eq "" ? $extent : [bbox_of [list $outside $extent]]}]
        incr k
    }
    return [list [dict get [lindex $drawn 0] width] $rows]
}
