# Current mirrors: reference R and output O in one row, or under a cascode
# row of C (over R) and K (over O). The ratio is the unit count of O over R.

set kindred::islands(mirror) 1

proc kindred::mirror_defaults {} {
    return {kit sky130A device nfet_01v8 w 1.0 l 1.0 fingers 2 multiplier 2
        dummies 1 pattern {ORRO} guard ptap groups {mirror {R O}}}
}

proc kindred::mirror_letters {letters} {
    if {$letters ni {{O R} {C K O R}}} {
        fail pattern "a mirror uses R and O, with C and K for a cascode, not $letters"
    }
}

proc kindred::mirror_check {params} {
    if {[dict get [dict get $params info] kind] ne "mos"} {
        fail device "a mirror needs a transistor, not [dict get $params device]"
    }
    if {[dict get $params primitive] ne "mirror"} {
        fail primitive "'[dict get $params primitive]' given to mirror"
    }
    set letters [dict get $params letters]
    set rows [dict get $params rows]
    set cascode [expr {$letters eq {C K O R}}]

    # rows: the cascode row over the mirror row
    if {$cascode} {
        if {[llength $rows] != 2
                || [lsort -unique [lindex $rows 0]] ni {{C K}}
                || [lsort -unique [lindex $rows 1]] ni {{O R}}} {
            fail pattern "a cascoded mirror is one row of C and K over one row of R and O"
        }
        check_shared_centroid $params {C K}
        set counts [dict get $params counts]
        if {[dict get $counts C] != [dict get $counts R] || [dict get $counts K] != [dict get $counts O]} {
            fail multiplier "the cascodes need the units of the devices under them\
                (C [dict get $counts C] over R [dict get $counts R],\
                K [dict get $counts K] over O [dict get $counts O])"
        }
    }
    check_shared_centroid $params {R O}

    # wiring: one gate net, one source net, the diode drawn inside the cell
    set pins [dict get $params pins]
    foreach letter $letters {
        foreach terminal {d g s} {
            set $letter$terminal [net_of $pins $letter $terminal]
        }
    }
    if {$Rg ne $Og} {
        fail pins "R and O need one gate net, not $Rg and $Og"
    }
    if {$Rs ne $Os} {
        fail pins "R and O need one source net, not $Rs and $Os"
    }
    if {$Rd eq $Od} {
        fail pins "R and O need separate drain nets, not both $Rd"
    }
    if {!$cascode} {
        if {$Rd ne $Rg} {
            fail pins "the reference R is a diode, so R.d and R.g need one net, not $Rd and $Rg"
        }
        return $params
    }
    if {$Cs ne $Rd || $Ks ne $Od} {
        fail pins "the cascodes stand on the mirror drains: C.s $Cs over R.d $Rd,\
            K.s $Ks over O.d $Od"
    }
    if {$Cg ne $Kg || $Cg eq $Rg} {
        fail pins "C and K need one bias net of their own, not $Cg and $Kg"
    }
    if {$Cd ne $Rg} {
        fail pins "the reference input C.d drives the mirror gate, so C.d and R.g need\
            one net, not $Cd and $Rg"
    }
    return $params
}

proc kindred::mirror_draw {params} {
    return [draw_cell $params]
}

proc kindred::mirror {params} {
    return [make_cell mirror $params]
}
