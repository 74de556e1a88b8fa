# Cross-quad: two matched pairs, A B on one common source and C D on the
# other, one pair a row, with A and D on one gate net and B and C on the
# other

proc kindred::cross_quad_defaults {} {
    return {kit sky130A device nfet_01v8_lvt w 1.0 l 0.25 fingers 2 multiplier 4
        dummies 1 pattern {ABBA DCCD CDDC BAAB} guard ptap groups {quad {A B C D}}}
}

proc kindred::cross_quad_letters {letters} {
    if {$letters ne {A B C D}} {
        fail pattern "a cross-quad uses exactly the devices A, B, C and D, not $letters"
    }
}

proc kindred::cross_quad_check {params} {
    if {[dict get [dict get $params info] kind] ne "mos"} {
        fail device "a cross-quad needs a transistor, not [dict get $params device]"
    }
    if {[dict get $params primitive] ne "cross_quad"} {
        fail primitive "'[dict get $params primitive]' given to cross_quad"
    }
    set counts [dict get $params counts]
    if {[lsort -unique [dict values $counts]] ne [list [dict get $counts A]]} {
        fail multiplier "a cross-quad needs as many units of every device, not $counts"
    }

    # one pair a row: a unit beside a unit of the other pair would share
    # its common source with the wrong pair
    set pair {A a B a C b D b}
    foreach row [dict get $params rows] {
        foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
            if {[dict get $pair $left] ne [dict get $pair $right]} {
                fail pattern "row [join $row {}] puts $left beside $right, a unit of\
                    one pair beside a unit of the other"
            }
        }
    }
    check_shared_centroid $params {A B C D}
    dict set params shared [can_share_rows $params]

    # gates crossed, one common source a pair
    set pins [dict get $params pins]
    foreach letter {A B C D} {
        foreach terminal {d g s} {
            set $letter$terminal [net_of $pins $letter $terminal]
        }
    }
    if {$Ag ne $Dg || $Bg ne $Cg || $Ag eq $Bg} {
        fail pins "A and D need one gate net and B and C another, not A.g $Ag,\
            B.g $Bg, C.g $Cg, D.g $Dg"
    }
    if {$As ne $Bs || $Cs ne $Ds || $As eq $Cs} {
        fail pins "A and B need one source net and C and D another, not A.s $As,\
            B.s $Bs, C.s $Cs, D.s $Ds"
    }
    if {$Ad eq $Bd || $Cd eq $Dd} {
        fail pins "the devices of a pair need drain nets of their own, not A.d $Ad,\
            B.d $Bd, C.d $Cd, D.d $Dd"
    }
    if {$Ad eq $Dd || $Bd eq $Cd} {
        fail pins "drains may join only A with C and B with D, not A.d $Ad, B.d $Bd,\
            C.d $Cd, D.d $Dd"
    }

    # drains, gates and sources on nets of their own
    set rail [net_of $pins A b]
    foreach {kind nets} [list drain [list $Ad $Bd $Cd $Dd] gate [list $Ag $Bg] source [list $As $Cs]] {
        foreach net $nets {
            if {[info exists role($net)] && $role($net) ne $kind} {
                fail pins "net $net is a $role($net) and a $kind net of the quad"
            }
            if {$net eq $rail} {
                fail pins "net $net is a $kind net and the body net of the quad"
            }
            set role($net) $kind
        }
    }
    return $params
}

proc kindred::cross_quad_draw {params} {
    return [draw_cell $params]
}

proc kindred::cross_quad {params} {
    return [make_cell cross_quad $params]
}
