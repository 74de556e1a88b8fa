# Guard-ring test cell: one device row inside a closed tap ring

proc kindred::guard_ring_defaults {} {
    return {kit sky130A fingers 1 multiplier 1 dummies 0 pattern {A} groups {}}
}

proc kindred::guard_ring_check {params} {
    if {[dict get [dict get $params info] kind] ne "mos"} {
        fail device "a ring test cell holds a transistor, not [dict get $params device]"
    }
    if {[dict get $params primitive] ne "guard_ring"} {
        fail primitive "'[dict get $params primitive]' given to guard_ring"
    }
    if {[dict get $params guard] eq "none"} {
        fail guard "a ring test cell needs ptap or ntap"
    }
    if {[llength [dict get $params rows]] != 1} {
        fail pattern "a ring test cell holds one row"
    }
    return $params
}

proc kindred::guard_ring_draw {params} {
    return [draw_cell $params]
}

proc kindred::guard_ring {params} {
    return [make_cell guard_ring $params]
}
