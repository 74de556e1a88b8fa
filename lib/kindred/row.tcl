# Transistor rows: one shared diffusion strip, poly fingers, contacts, local
# interconnect, metal1 strips and metal2 buses. All numbers are nanometres.

namespace eval kindred {
    variable extent {}
    # x' = sx * x + tx, y' = sy * y + ty, applied to everything painted
    variable xform {1 1 0 0}
    # a dry run only measures the extent
    variable dry 0
    # device diffusion painted for real, for the latch-up reach
    variable diffusion {}
}

# A rectangle through the current transform, lower-left corner first.
proc kindred::xf_rect {x0 y0 x1 y1} {
    variable xform
    lassign $xform sx sy tx ty
    set a [expr {$sx * $x0 + $tx}]
    set b [expr {$sx * $x1 + $tx}]
    set c [expr {$sy * $y0 + $ty}]
    set d [expr {$sy * $y1 + $ty}]
    return [list [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]]
}

proc kindred::xf_point {x y} {
    variable xform
    lassign $xform sx sy tx ty
    return [list [expr {$sx * $x + $tx}] [expr {$sy * $y + $ty}]]
}

# Paint one rectangle and grow the drawn extent.
proc kindred::paint_rect {layer x0 y0 x1 y1} {
    variable extent
    variable dry
    lassign [xf_rect $x0 $y0 $x1 $y1] x0 y0 x1 y1
    foreach v {x0 y0 x1 y1} {
        if {[set $v] % [rule grid]} {
            error "kindred: $layer edge [set $v] nm is off the grid"
        }
    }
    if {!$dry} {
        box values [expr {$x0 / 5}]i [expr {$y0 / 5}]i [expr {$x1 / 5}]i [expr {$y1 / 5}]i
        paint $layer
        if {$layer in {ndiff pdiff}} {
            variable diffusion
            lappend diffusion [list $x0 $y0 $x1 $y1]
        }
    }
    if {$extent eq ""} {
        set extent [list $x0 $y0 $x1 $y1]
    } else {
        set extent [bbox_of [list $extent [list $x0 $y0 $x1 $y1]]]
    }
}

# Erase one layer from a rectangle, through the current transform
proc kindred::erase_rect {layer x0 y0 x1 y1} {
    variable dry
    if {$dry} return
    lassign [xf_rect $x0 $y0 $x1 $y1] x0 y0 x1 y1
    box values [expr {$x0 / 5}]i [expr {$y0 / 5}]i [expr {$x1 / 5}]i [expr {$y1 / 5}]i
    erase $layer
}

proc kindred::bbox_of {rects} {
    lassign [lindex $rects 0] a b c d
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set a [expr {min($a, $x0)}]
        set b [expr {min($b, $y0)}]
        set c [expr {max($c, $x1)}]
        set d [expr {max($d, $y1)}]
    }
    return [list $a $b $c $d]
}

proc kindred::on_grid {value} {
    set grid [rule grid]
    return [expr {int(round(double($value) / $grid)) * $grid}]
}

# Label a port on a rectangle of a metal layer.
proc kindred::port_label {name layer x0 y0 x1 y1} {
    box values [expr {$x0 / 5}]i [expr {$y0 / 5}]i [expr {$x1 / 5}]i [expr {$y1 / 5}]i
    label $name c $layer
    port make
}

# Contact cuts for a region that feeds n fingers. Inner regions feed two
# fingers and get an even count, so that an end region gets exactly half.
proc kindred::region_cuts {wn feeds {widest 2}} {
    set pitch [expr {[rule contact] + [rule contact_space]}]
    set most [expr {([on_grid $wn] - 2 * [rule diff_cont_vert] + [rule contact_space]) / $pitch}]
    if {$most < 1} {set most 1}
    set full [expr {$most >= 2 ? $most - $most % 2 : 1}]
    if {$feeds >= 2 || $widest < 2} {return $full}
    return [expr {max(1, $full / 2)}]
}

proc kindred::mcon_cuts {cuts full} {
    set pitch [expr {[rule mcon] + [rule mcon_space]}]
    set height [expr {(2 * $full - 1) * [rule contact]}]
    set most [expr {($height + [rule mcon_space]) / $pitch}]
    if {$most < 1} {set most 1}
    set even [expr {$most >= 2 ? $most - $most % 2 : 1}]
    if {$cuts == $full} {return $even}
    return [expr {max(1, $even / 2)}]
}

# Contact columns of every region of a planned row, island by island.
# Where a finger holds a single contact, an end region cannot get half of
# an inner region's cuts, so a region that feeds two fingers gets two
# columns instead of one.
proc kindred::plan_columns {plan wn} {
    set feeds {}
    foreach island [dict get $plan islands] {
        lappend feeds {*}[dict get $island feeds]
    }
    set double [expr {[region_cuts $wn 2] == 1 && [tcl::mathfunc::max {*}$feeds] >= 2}]
    set islands {}
    foreach island [dict get $plan islands] {
        dict set island columns [lmap feed [dict get $island feeds] {
            expr {$double && $feed >= 2 ? 2 : 1}
        }]
        lappend islands $island
    }
    dict set plan islands $islands
    return $plan
}

proc kindred::region_span {columns} {
    return [expr {[rule region_width] + ($columns - 1) * [rule region_column_pitch]}]
}

# Geometry of one island: x of every region and finger.
proc kindred::row_geometry {island ln} {
    set regions {}
    set fingers {}
    set x0 0
    set count [llength [dict get $island fingers]]
    foreach columns [dict get $island columns] {
        set x1 [expr {$x0 + [region_span $columns]}]
        lappend regions [list $x0 $x1]
        if {[llength $fingers] < $count} {
            lappend fingers [list $x1 [expr {$x1 + $ln}]]
        }
        set x0 [expr {$x1 + $ln}]
    }
    return [dict create regions $regions fingers $fingers width [expr {$x0 - $ln}]]
}

# Group neighbouring fingers into gate bars: consecutive fingers on one gate
# net, dummies included. Bars of two neighbouring units on one net would sit
# closer than the poly spacing, so they merge.
proc kindred::finger_groups {fingers} {
    set groups {}
    set current {}
    set key ""
    set index 0
    foreach finger $fingers {
        set this [list [dict get $finger kind] [dict get $finger net]]
        if {$this ne $key && $current ne ""} {
            lappend groups [list $key $current]
            set current {}
        }
        set key $this
        lappend current $index
        incr index
    }
    lappend groups [list $key $current]
    return $groups
}

# Poly bar with a poly contact at its centre, centred at height yc. A
# centre on a half step moves towards the row's axis (at width / 2), so
# that mirrored bars stay mirror images.
proc kindred::gate_bar {fx0 fx1 yc width} {
    set half_pad [expr {[rule contact] / 2 + [rule pc_poly_side]}]
    set half_bar [expr {[rule contact] / 2 + [rule pc_poly_enclosure]}]
    set twice [expr {$fx0 + $fx1}]
    set step [rule grid]
    if {$twice % (2 * $step) == 0} {
        set xc [expr {$twice / 2}]
    } elseif {$twice < $width} {
        set xc [expr {($twice + $step) / 2}]
    } else {
        set xc [expr {($twice - $step) / 2}]
    }
    set x0 [expr {min($fx0, $xc - $half_pad)}]
    set x1 [expr {max($fx1, $xc + $half_pad)}]
    paint_rect poly $x0 [expr {$yc - $half_bar}] $x1 [expr {$yc + $half_bar}]
    set c [expr {[rule contact] / 2}]
    paint_rect pc [expr {$xc - $c}] [expr {$yc - $c}] [expr {$xc + $c}] [expr {$yc + $c}]
    set e [rule li_cont_enclosure]
    paint_rect li [expr {$xc - $c - $e}] [expr {$yc - $c}] [expr {$xc + $c + $e}] [expr {$yc + $c}]
    return $xc
}

# mcon with a metal1 pad around it, centred at (xc, yc).
proc kindred::mcon_pad {xc yc} {
    set c [expr {[rule mcon] / 2}]
    paint_rect mcon [expr {$xc - $c}] [expr {$yc - $c}] [expr {$xc + $c}] [expr {$yc + $c}]
    set e [rule m1_mcon_end]
    paint_rect m1 [expr {$xc - $c - $e}] [expr {$yc - $c - $e}] [expr {$xc + $c + $e}] [expr {$yc + $c + $e}]
}

# via1 with metal1 and metal2 landings, centred at (xc, yc). The metal1
# landing takes its end enclosure vertically only, so that landings on
# neighbouring strips keep their spacing at the shortest gate length.
proc kindred::via1_pad {xc yc} {
    set v [expr {[rule via1] / 2}]
    set e [rule m_via1_end]
    paint_rect m1 [expr {$xc - $v}] [expr {$yc - $v - $e}] [expr {$xc + $v}] [expr {$yc + $v + $e}]
    paint_rect m2 [expr {$xc - $v - $e}] [expr {$yc - $v - $e}] [expr {$xc + $v + $e}] [expr {$yc + $v + $e}]
    paint_rect via1 [expr {$xc - $v}] [expr {$yc - $v}] [expr {$xc + $v}] [expr {$yc + $v}]
}

# One metal2 track a net, nearest first in order of appearance: strips
# are {net side ...} with side up or down. A net in extras has a bus that
# much wider on each side than the others, and its track and every track
# beyond it move out by as much. Returns net -> {y side}.
proc kindred::assign_tracks {strips up_base down_base {pitch {}} {extras {}}} {
    if {$pitch eq ""} {
        set pitch [rule bus_pitch]
    }
    set tracks {}
    set shift {up 0 down 0}
    foreach strip $strips {
        lassign $strip net side
        if {[dict exists $tracks $net]} continue
        set used [llength [lsearch -all -index 1 [dict values $tracks] $side]]
        set extra [expr {[dict exists $extras $net] ? [dict get $extras $net] : 0}]
        set offset [expr {$used * $pitch + [dict get $shift $side] + $extra}]
        dict incr shift $side [expr {2 * $extra}]
        if {$side eq "up"} {
            set ty [expr {$up_base + $offset}]
        } else {
            set ty [expr {$down_base - $offset}]
        }
        dict set tracks $net [list $ty $side]
    }
    return $tracks
}

# Half widths of the source-side buses that must be wider than a via1
# landing. A source bus carries the row's current in from the axis, and
# the current of an outer unit runs farther along it than an inner unit's,
# which in a pair reads as offset (about 5 uV an Ohm at a 40 uA tail). A
# long row therefore gets a wider bus, with at most source_bus_mohm between
# the axis and its outermost strip.
proc kindred::source_bus_halves {strips width} {
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    set reach {}
    foreach strip $strips {
        lassign $strip net side xs
        if {$side ne "up"} continue
        foreach x $xs {
            set far [expr {abs(2 * $x - $width) / 2 + $landing}]
            if {![dict exists $reach $net] || $far > [dict get $reach $net]} {
                dict set reach $net $far
            }
        }
    }
    set halves {}
    dict for {net far} $reach {
        set need [expr {double([rule m2_sheet_mohm]) * $far / [rule source_bus_mohm] / 2}]
        set half [expr {int(ceil($need / [rule grid])) * [rule grid]}]
        if {$half > $landing} {
            dict set halves $net $half
        }
    }
    return $halves
}

# Metal2 buses over the strips of each net (net -> strip x list), each
# spanning its strips and at least the row's centre, half as high as given
# (a via1 landing by default) or as halves gives for the net. Returns the
# bus rectangles in cell coordinates.
proc kindred::draw_buses {buses tracks width {half {}} {halves {}}} {
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    set default [expr {$half eq "" ? $landing : $half}]
    set placed {}
    dict for {net xs} $buses {
        set ty [lindex [dict get $tracks $net] 0]
        set half [expr {[dict exists $halves $net] ? [dict get $halves $net] : $default}]
        set x0 [expr {min([tcl::mathfunc::min {*}$xs], $width / 2 - $landing) - $landing}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs], $width / 2 + $landing) + $landing}]
        set x0 [expr {int(floor(double($x0) / [rule grid])) * [rule grid]}]
        set x1 [expr {int(ceil(double($x1) / [rule grid])) * [rule grid]}]
        set rect [list $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]]
        paint_rect m2 {*}$rect
        dict set placed $net [xf_rect {*}$rect]
    }
    return $placed
}

# Regions and fingers of a planned row, flattened left to right, with the
# x span of each: regions sides feeds fingers columns region_spans
# finger_spans, the island boxes in x and the row's width.
proc kindred::row_spans {plan ln} {
    set row [dict create regions {} sides {} feeds {} fingers {} columns {} \
        region_spans {} finger_spans {} islands {}]
    set cursor 0
    foreach island [dict get $plan islands] {
        set geometry [row_geometry $island $ln]
        set width [dict get $geometry width]
        dict lappend row islands [list $cursor [expr {$cursor + $width}]]
        foreach span [dict get $geometry regions] {
            dict lappend row region_spans [list [expr {[lindex $span 0] + $cursor}] [expr {[lindex $span 1] + $cursor}]]
        }
        foreach span [dict get $geometry fingers] {
            dict lappend row finger_spans [list [expr {[lindex $span 0] + $cursor}] [expr {[lindex $span 1] + $cursor}]]
        }
        foreach key {regions sides feeds fingers columns} {
            dict lappend row $key {*}[dict get $island $key]
        }
        set cursor [expr {$cursor + $width + [rule diff_space]}]
    }
    dict set row width [expr {$cursor - [rule diff_space]}]
    return $row
}

# x of each contact column of a region
proc kindred::column_xs {span count} {
    lassign $span x0 x1
    set xc [expr {($x0 + $x1) / 2}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$xc + (2 * $k + 1 - $count) * [rule region_column_pitch] / 2}]
    }
    return $xs
}

# Region contacts, local interconnect and mcon of one row whose diffusion
# spans y0 to y0 + wn. Rail regions stop at their contacts. Returns the
# strips {net side xs my0 my1} for the buses, side taken from direction
# where given, else from the plan.
proc kindred::row_contacts {params spans y0 {direction {}}} {
    set info [dict get $params info]
    set wn [dict get $params wn]
    set full [region_cuts $wn 2]
    set widest [tcl::mathfunc::max {*}[dict get $spans feeds]]
    set yc [on_grid [expr {$y0 + $wn / 2.0}]]
    set c [expr {[rule contact] / 2}]
    set e [rule li_cont_enclosure]
    set strips {}
    foreach net [dict get $spans regions] side [dict get $spans sides] \
            feed [dict get $spans feeds] span [dict get $spans region_spans] \
            count [dict get $spans columns] {
        set xs [column_xs $span $count]
        set cuts [region_cuts $wn $feed $widest]
        set ch [expr {(2 * $cuts - 1) * [rule contact]}]
        set cy0 [on_grid [expr {$yc - $ch / 2.0}]]
        set cy1 [expr {$cy0 + $ch}]
        foreach x $xs {
            paint_rect [dict get $info dcont] [expr {$x - $c}] $cy0 [expr {$x + $c}] $cy1
            paint_rect li [expr {$x - $c}] [expr {$cy0 - $e}] [expr {$x + $c}] [expr {$cy1 + $e}]
        }
        if {$side eq "rail"} continue
        set mcuts [mcon_cuts $cuts $full]
        set mh [expr {$mcuts * [rule mcon] + ($mcuts - 1) * [rule mcon_space]}]
        set my0 [on_grid [expr {$yc - $mh / 2.0}]]
        set my1 [expr {$my0 + $mh}]
        foreach x $xs {
            paint_rect mcon [expr {$x - $c}] $my0 [expr {$x + $c}] $my1
        }
        if {$direction ne ""} {
            set side $direction
        }
        lappend strips [list $net $side $xs $my0 $my1]
    }
    return $strips
}

# Metal1 strips from the contacts to one metal2 track a net, nearest first,
# source-side tracks from up_base upwards and drain-side tracks from
# down_base downwards. Source nets get the wider bus that their reach
# needs. Returns the bus rectangles in cell coordinates.
proc kindred::row_buses {strips sources up_base down_base width} {
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    set reach {}
    foreach strip $strips {
        lassign $strip net side xs
        if {$net in $sources} {
            lappend reach [list $net up $xs]
        }
    }
    set halves [source_bus_halves $reach $width]
    set extras [dict map {net half} $halves {expr {$half - $landing}}]
    set tracks [assign_tracks $strips $up_base $down_base {} $extras]
    set buses {}
    set c [expr {[rule contact] / 2}]
    set e [rule m1_mcon_side]
    set m [rule m1_mcon_end]
    foreach strip $strips {
        lassign $strip net side xs my0 my1
        set ty [lindex [dict get $tracks $net] 0]
        set sx0 [expr {[lindex $xs 0] - $c - $e}]
        set sx1 [expr {[lindex $xs end] + $c + $e}]
        # the strip covers its via1 landings, so that two leave no notch
        if {$side eq "up"} {
            paint_rect m1 $sx0 [expr {$my0 - $m}] $sx1 [expr {$ty + $landing}]
        } else {
            paint_rect m1 $sx0 [expr {$ty - $landing}] $sx1 [expr {$my1 + $m}]
        }
        foreach x $xs {
            via1_pad $x $ty
            dict lappend buses $net $x
        }
    }
    return [draw_buses $buses $tracks $width {} $halves]
}

# Source nets of a planned row
proc kindred::row_sources {spans} {
    set sources {}
    foreach net [dict get $spans regions] side [dict get $spans sides] {
        if {$side eq "up" && $net ni $sources} {
            lappend sources $net
        }
    }
    return $sources
}

# Distance from a row end to the centre of its gate pads
proc kindred::pad_offset {} {
    return [expr {[rule li_space] + [rule contact] / 2 + [rule m1_mcon_end] + 100}]
}

# A gate li bus at height gy from a metal1 pad left of the row to one
# right of it. Returns the two pad rectangles.
proc kindred::gate_pads {gy width} {
    set pad_x [pad_offset]
    set c [expr {[rule contact] / 2}]
    set left [expr {-$pad_x}]
    set right [expr {$width + $pad_x}]
    paint_rect li [expr {$left - $c}] [expr {$gy - $c}] [expr {$right + $c}] [expr {$gy + $c}]
    mcon_pad $left $gy
    mcon_pad $right $gy
    set e [expr {$c + [rule m1_mcon_end]}]
    return [list \
        [list [expr {$left - $e}] [expr {$gy - $e}] [expr {$left + $e}] [expr {$gy + $e}]] \
        [list [expr {$right - $e}] [expr {$gy - $e}] [expr {$right + $e}] [expr {$gy + $e}]]]
}

# What a drawn row returns, in cell coordinates
proc kindred::row_result {width buses gates ties} {
    set placed_gates {}
    dict for {net pads} $gates {
        set pads [lmap pad $pads {xf_rect {*}$pad}]
        dict set placed_gates $net [lsort -integer -index 0 $pads]
    }
    set points [lmap point $ties {xf_point {*}$point}]
    return [dict create width $width buses $buses gates $placed_gates ties $points]
}

# Draw one row with its origin at (0, y0), island by island. Returns a dict
# of what the ring and the ports need: bus rectangles, gate pads and the
# dummy ties.
proc kindred::draw_row {params plan y0} {
    set info [dict get $params info]
    if {[dict get $info kind] eq "res"} {
        return [draw_res_row $params $plan $y0]
    }
    set wn [dict get $params wn]
    set ln [dict get $params ln]
    set top [expr {$y0 + $wn}]
    set spans [row_spans $plan $ln]
    set width [dict get $spans width]
    foreach island [dict get $spans islands] {
        paint_rect [dict get $info diff] [lindex $island 0] $y0 [lindex $island 1] $top
    }
    set finger_spans [dict get $spans finger_spans]
    set endcap [rule poly_endcap]
    foreach span $finger_spans {
        lassign $span fx0 fx1
        paint_rect poly $fx0 [expr {$y0 - $endcap}] $fx1 [expr {$top + $endcap}]
        paint_rect [dict get $info gate] $fx0 $y0 $fx1 $top
    }
    set strips [row_contacts $params $spans $y0]

    # gate nets on top, one level each
    set pc_pitch [expr {2 * ([rule contact] / 2 + [rule pc_poly_enclosure]) + [rule poly_space]}]
    set levels {}
    set groups [finger_groups [dict get $spans fingers]]
    foreach group $groups {
        lassign $group key members
        lassign $key kind net
        if {$kind eq "device" && $net ni $levels} {lappend levels $net}
    }
    set gate_y {}
    set level 0
    foreach net $levels {
        dict set gate_y $net [expr {$top + [rule pc_center] + $level * $pc_pitch}]
        incr level
    }
    set half_bar [expr {[rule contact] / 2 + [rule pc_poly_enclosure]}]
    set tie_y [expr {$y0 - [rule pc_center]}]
    set ties {}
    foreach group $groups {
        lassign $group key members
        lassign $key kind net
        set fx0 [lindex $finger_spans [lindex $members 0] 0]
        set fx1 [lindex $finger_spans [lindex $members end] 1]
        if {$kind eq "device"} {
            set gy [dict get $gate_y $net]
            foreach member $members {
                lassign [lindex $finger_spans $member] a b
                paint_rect poly $a $top $b [expr {$gy + $half_bar}]
            }
            gate_bar $fx0 $fx1 $gy $width
        } else {
            foreach member $members {
                lassign [lindex $finger_spans $member] a b
                paint_rect poly $a [expr {$tie_y + $half_bar}] $b $y0
            }
            lappend ties [list [gate_bar $fx0 $fx1 $tie_y $width] $tie_y]
        }
    }

    # rail regions drop to the dummy level, where the ring's tie runs
    set c [expr {[rule contact] / 2}]
    set yc [on_grid [expr {$y0 + $wn / 2.0}]]
    foreach side [dict get $spans sides] span [dict get $spans region_spans] {
        if {$side ne "rail"} continue
        set rc [expr {([lindex $span 0] + [lindex $span 1]) / 2}]
        paint_rect li [expr {$rc - $c}] [expr {$tie_y - $c}] [expr {$rc + $c}] $yc
        lappend ties [list $rc $tie_y]
    }

    # gate li buses run past both row ends to a metal1 pad at each end
    set gates {}
    foreach net $levels {
        dict set gates $net [gate_pads [dict get $gate_y $net] $width]
    }

    # source-side nets go up, drain-side nets down, each to its metal2 bus
    set gate_top [expr {$top + [rule pc_center] + max(0, [llength $levels] - 1) * $pc_pitch + $half_bar}]
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    set up_base [expr {$gate_top + [rule m1_space] + [rule contact] + $landing}]
    set down_base [expr {$tie_y - $half_bar - [rule m1_space] - $landing}]
    set buses [row_buses $strips [row_sources $spans] $up_base $down_base $width]
    return [row_result $width $buses $gates $ties]
}
