# Differential pair: interdigitated in one row, or common-centroid in several

proc kindred::diff_pair_defaults {} {
    return {kit sky130A device nfet_01v8 w 1.0 l 0.5 fingers 2 multiplier 2
        dummies 1 pattern {ABBA} guard ptap groups {pair {A B}}}
}

proc kindred::diff_pair_letters {letters} {
    if {$letters ne {A B}} {
        fail pattern "a pair uses exactly the devices A and B, not $letters"
    }
}

proc kindred::diff_pair_check {params} {
    set info [dict get $params info]
    if {[dict get $info kind] ne "mos"} {
        fail device "a differential pair needs a transistor, not [dict get $params device]"
    }
    if {[dict get $params primitive] ne "diff_pair"} {
        fail primitive "'[dict get $params primitive]' given to diff_pair"
    }
    set counts [dict get $params counts]
    if {[dict get $counts A] != [dict get $counts B]} {
        fail multiplier "a pair needs as many units of A as of B, not\
            [dict get $counts A] and [dict get $counts B]"
    }
    check_shared_centroid $params {A B}
    return $params
}

proc kindred::diff_pair_draw {params} {
    return [draw_cell $params]
}

proc kindred::diff_pair {params} {
    return [make_cell diff_pair $params]
}
