# Resistor array: res_xhigh_po units in rows between end dummies, every
# unit of one device letter in parallel with the others

proc kindred::resistor_array_defaults {} {
    return {kit sky130A device res_xhigh_po w 1.41 l 6.4 fingers 1 multiplier 2
        dummies 1 pattern {ABBA} guard ptap groups {resistors {A B}}}
}

proc kindred::resistor_array_letters {letters} {
    if {[llength $letters] < 2} {
        fail pattern "a resistor array matches two or more resistors, not $letters"
    }
}

proc kindred::resistor_array_check {params} {
    if {[dict get $params info kind] ne "res"} {
        fail device "a resistor array needs a resistor, not [dict get $params device]"
    }
    if {[dict get $params primitive] ne "resistor_array"} {
        fail primitive "'[dict get $params primitive]' given to resistor_array"
    }
    if {[dict get $params fingers] != 1} {
        fail fingers "a resistor unit is one strip, so fingers must be 1, not\
            [dict get $params fingers]"
    }
    check_shared_centroid $params [dict get $params letters]
    return $params
}

proc kindred::resistor_array_draw {params} {
    return [draw_cell $params]
}

proc kindred::resistor_array {params} {
    return [make_cell resistor_array $params]
}

# Draw one row of resistor units with its origin at (0, y0). Each unit is a
# strip of resistor body between two contact heads. Every head but a
# dummy's carries an mcon array under a metal1 pad, and a metal1 strap runs
# from the pad to its net's metal2 bus: up from the r0 head, down from the
# r1 head. Returns what draw_row returns.
proc kindred::draw_res_row {params plan y0} {
    set info [dict get $params info]
    set wn [dict get $params wn]
    set head [rule res_head]
    set body [expr {[dict get $params ln] - [rule res_length_delta]}]
    set top [expr {$y0 + 2 * $head + $body}]
    set width [dict get $plan width]

    # mcon array centred on a head, 0.1 um in from its sides and 0.16 um
    # from its ends
    set cut [rule mcon]
    set cut_pitch [expr {$cut + [rule mcon_space]}]
    set columns [expr {max(1, ($wn - 2 * 100 + [rule mcon_space]) / $cut_pitch)}]
    set rows [expr {max(1, ($head - 2 * 160 + [rule mcon_space]) / $cut_pitch)}]
    set half_x [expr {($columns * $cut_pitch - [rule mcon_space]) / 2}]
    set half_y [expr {($rows * $cut_pitch - [rule mcon_space]) / 2}]
    set pad [rule m1_mcon_end]
    set strap [expr {max([rule bus_width] / 2, $half_x + $pad)}]

    set strips {}
    set ties {}
    set x0 0
    foreach unit [dict get $plan units] {
        set x1 [expr {$x0 + $wn}]
        set xc [expr {($x0 + $x1) / 2}]
        paint_rect [dict get $info head] $x0 $y0 $x1 [expr {$y0 + $head}]
        paint_rect [dict get $info body] $x0 [expr {$y0 + $head}] $x1 [expr {$top - $head}]
        paint_rect [dict get $info head] $x0 [expr {$top - $head}] $x1 $top
        set centres [list [expr {$top - $head / 2}] [expr {$y0 + $head / 2}]]
        if {[dict get $unit kind] eq "dummy"} {
            foreach yc $centres {
                lappend ties [list $xc $yc]
            }
        } else {
            foreach yc $centres net [list [dict get $unit top] [dict get $unit bottom]] \
                    side {up down} {
                paint_rect mcon [expr {$xc - $half_x}] [expr {$yc - $half_y}] \
                    [expr {$xc + $half_x}] [expr {$yc + $half_y}]
                paint_rect m1 [expr {$xc - $half_x - $pad}] [expr {$yc - $half_y - $pad}] \
                    [expr {$xc + $half_x + $pad}] [expr {$yc + $half_y + $pad}]
                lappend strips [list $net $side $xc $yc]
            }
        }
        set x0 [expr {$x1 + [rule res_space]}]
    }

    # one metal2 track a net. A unit's path to its pins runs along the
    # bus, and the outer letters' paths are longer, so the buses are wide
    # to keep that difference small against a short unit.
    set bus [rule res_bus_width]
    set bus_pitch [expr {$bus + [rule res_bus_space]}]
    set tracks [assign_tracks $strips [expr {$top + $bus_pitch}] \
        [expr {$y0 - $bus_pitch}] $bus_pitch]
    set buses {}
    foreach strip $strips {
        lassign $strip net side xc yc
        set ty [lindex [dict get $tracks $net] 0]
        paint_rect m1 [expr {$xc - $strap}] [expr {min($ty, $yc)}] \
            [expr {$xc + $strap}] [expr {max($ty, $yc)}]
        via1_pad $xc $ty
        dict lappend buses $net $xc
    }
    set placed_buses [draw_buses $buses $tracks $width [expr {$bus / 2}]]
    set points [lmap point $ties {xf_point {*}$point}]
    return [dict create width $width buses $placed_buses gates {} ties $points]
}
