# Cell parameters: key table, dict files and validation

namespace eval kindred {
    variable keys {name primitive device kit w l fingers multiplier dummies pattern guard pins groups}
    variable kit_name sky130A

    # device table: kind, polarity, Magic layers, terminals, model, sizes in nm
    variable devices [dict create \
        nfet_01v8 {kind mos polarity n gate nfet diff ndiff dcont ndc terminals {d g s b} \
            model sky130_fd_pr__nfet_01v8 wmin 420 lmin 150 wmax 100000 lmax 20000} \
        nfet_01v8_lvt {kind mos polarity n gate nfetlvt diff ndiff dcont ndc terminals {d g s b} \
            model sky130_fd_pr__nfet_01v8_lvt wmin 420 lmin 150 wmax 100000 lmax 20000} \
        pfet_01v8 {kind mos polarity p gate pfet diff pdiff dcont pdc terminals {d g s b} \
            model sky130_fd_pr__pfet_01v8 wmin 420 lmin 150 wmax 100000 lmax 20000} \
        res_xhigh_po {kind res body uhrpoly head xpc terminals {r0 r1 b} \
            model sky130_fd_pr__res_xhigh_po \
            widths {350 690 1410 2850 5730} lmin 510 lmax 100000} \
    ]
    # A res_xhigh_po body is drawn 0.16 um shorter than its l, and Magic
    # holds the drawn body to the 0.35 um width rule (P+ poly.1a) in both
    # directions, so l starts at 0.51 um rather than the kit's 0.5 um.

    # primitives whose rows may break into diffusion islands
    variable islands
    array set islands {}

    # the device kind each primitive draws
    variable kinds
    array set kinds {diff_pair mos mirror mos cross_quad mos guard_ring mos resistor_array res}
}

proc kindred::fail {key message} {
    return -code error -errorcode [list KINDRED $key] "$key: $message"
}

# Read a cell dict file: Tcl dict text, lines starting with # are comments.
proc kindred::read_cell {path} {
    if {![file isfile $path]} {
        fail file "cell dict $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[string match {#*} [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {llength $body} count]} {
        fail file "cell dict $path is not a Tcl list ($count)"
    }
    if {$count % 2} {
        fail file "cell dict $path has an odd number of words"
    }
    set params [dict create]
    foreach {key value} $body {
        if {[dict exists $params $key]} {
            fail $key "given twice in $path"
        }
        dict set params $key $value
    }
    return $params
}

proc kindred::to_nm {key value} {
    if {![string is double -strict $value]} {
        fail $key "'$value' is not a number"
    }
    set nm [expr {$value * 1000.0}]
    set rounded [expr {round($nm)}]
    if {abs($nm - $rounded) > 1e-6 || $rounded % [rule grid] != 0} {
        fail $key "$value um is off the [rule grid] nm grid"
    }
    return $rounded
}

proc kindred::check_integer {params key low high} {
    set value [dict get $params $key]
    if {![string is integer -strict $value]} {
        fail $key "'$value' is not an integer"
    }
    if {$value < $low || $value > $high} {
        fail $key "$value is outside $low to $high"
    }
}

proc kindred::is_net {name} {
    return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]
}

# Parse the pattern into rows of letters.
proc kindred::pattern_rows {pattern} {
    if {[catch {llength $pattern} count] || $count == 0} {
        fail pattern "'$pattern' is not a list of rows"
    }
    set rows {}
    foreach row $pattern {
        if {![regexp {^[A-Z]+$} $row]} {
            fail pattern "row '$row' must be upper-case device letters"
        }
        lappend rows [split $row {}]
    }
    return $rows
}

# Every device's unit centroid must lie on the pattern's axis, and half way
# between the first and the last row the device uses. With one row or
# devices spread over every row that is the pattern's centre. Primitives
# add which devices must share a centroid. Returns each letter with its
# centroid in units from the axis and rows from the top.
proc kindred::check_centroid {rows} {
    set sums [dict create]
    set bands [dict create]
    set y 0
    foreach row $rows {
        set width [llength $row]
        for {set x 0} {$x < $width} {incr x} {
            set letter [lindex $row $x]
            set dx [expr {$x - ($width - 1) / 2.0}]
            if {![dict exists $sums $letter]} {
                dict set sums $letter {0 0 0}
                dict set bands $letter [list $y $y]
            }
            lassign [dict get $sums $letter] sx sy n
            dict set sums $letter [list [expr {$sx + $dx}] [expr {$sy + $y}] [incr n]]
            dict set bands $letter [list [lindex [dict get $bands $letter] 0] $y]
        }
        incr y
    }
    set centroids {}
    foreach letter [lsort [dict keys $sums]] {
        lassign [dict get $sums $letter] sx sy n
        lassign [dict get $bands $letter] top bottom
        set cx [expr {$sx / $n}]
        set cy [expr {double($sy) / $n}]
        if {abs($cx) > 1e-9 || abs($cy - ($top + $bottom) / 2.0) > 1e-9} {
            fail pattern "device $letter has its centroid at ([format %g $cx],\
                [format %g [expr {$cy - ($top + $bottom) / 2.0}]]) units from the centre\
                of its rows, not common-centroid"
        }
        dict set centroids $letter [list $cx $cy]
    }
    return $centroids
}

# Devices that must share one centroid, such as the two of a pair.
proc kindred::check_shared_centroid {params letters} {
    set centroids [dict get $params centroids]
    set first [lindex $letters 0]
    foreach letter [lrange $letters 1 end] {
        if {[dict get $centroids $letter] ne [dict get $centroids $first]} {
            fail pattern "devices $first and $letter do not share a centroid\
                ([dict get $centroids $first] against [dict get $centroids $letter],\
                units from the axis and rows from the top)"
        }
    }
}

# The symmetry that maps every device onto itself: the left-right mirror
# where every row reads the same both ways, else a 180 degree rotation
# where the rows from the bottom are the rows from the top reversed.
proc kindred::pattern_symmetry {rows} {
    set mirror 1
    foreach row $rows {
        if {[lreverse $row] ne $row} {set mirror 0}
    }
    if {$mirror} {return mirror}
    set count [llength $rows]
    set rotation 1
    for {set k 0} {$k <= $count / 2} {incr k} {
        if {[lreverse [lindex $rows $k]] ne [lindex $rows end-$k]} {set rotation 0}
    }
    set text [join [lmap row $rows {join $row {}}] { }]
    if {$rotation && $count % 2} {
        fail pattern "$text turns onto itself only about its middle row, which is\
            drawn upright and cannot, so a rotated pattern needs an even count of rows"
    }
    if {$rotation} {return rotation}
    fail pattern "neither the left-right mirror nor a 180 degree rotation maps every\
        device of $text onto itself"
}

# Under the mirror, the middle unit of a row with an odd count of units
# must map onto itself, which a unit of an odd count of fingers cannot,
# because it starts in a source and ends in a drain. A lone unit in a lone
# row (a ring test cell) has nothing to match.
proc kindred::check_centre_units {rows fingers} {
    if {$fingers % 2 == 0 || ([llength $rows] == 1 && [llength [lindex $rows 0]] == 1)} {
        return
    }
    foreach row $rows {
        if {[llength $row] % 2} {
            fail pattern "row [join $row {}] has an odd count of units, each of an odd\
                count of fingers ($fingers), so its middle unit cannot mirror onto itself"
        }
    }
}

# Rows centred on one axis on the grid need widths of one parity.
proc kindred::check_row_widths {rows plans ln} {
    set widths [lmap plan $plans {plan_width $plan $ln}]
    set widest [tcl::mathfunc::max {*}$widths]
    foreach width $widths row $rows {
        if {($widest - $width) % (2 * [rule grid])} {
            fail pattern "row [join $row {}] is an odd number of grid steps narrower\
                than the widest row, so the two cannot share one axis"
        }
    }
}

# Diffusion width of a planned row in nm; a resistor row knows its own
proc kindred::plan_width {plan ln} {
    if {[dict exists $plan width]} {
        return [dict get $plan width]
    }
    set width 0
    foreach island [dict get $plan islands] {
        incr width [expr {[dict get [row_geometry $island $ln] width] + [rule diff_space]}]
    }
    return [expr {$width - [rule diff_space]}]
}

# Units each device must have: one count for every device, or a dict of
# device letter to count.
proc kindred::unit_counts {params letters} {
    set multiplier [dict get $params multiplier]
    if {[string is integer -strict $multiplier]} {
        check_integer $params multiplier 1 32
        set counts {}
        foreach letter $letters {dict set counts $letter $multiplier}
        return $counts
    }
    if {[catch {dict size $multiplier} size]} {
        fail multiplier "'$multiplier' is neither an integer nor a dict of device to units"
    }
    if {2 * $size != [llength $multiplier]} {
        fail multiplier "'$multiplier' gives a device twice"
    }
    dict for {letter count} $multiplier {
        if {$letter ni $letters} {
            fail multiplier "names device $letter, which the pattern does not use"
        }
        check_integer [dict create multiplier $count] multiplier 1 32
    }
    foreach letter $letters {
        if {![dict exists $multiplier $letter]} {
            fail multiplier "no unit count for device $letter"
        }
    }
    return $multiplier
}

# Net of one terminal of one device letter.
proc kindred::net_of {pins letter terminal} {
    if {[dict exists $pins $letter.$terminal]} {
        return [dict get $pins $letter.$terminal]
    }
    if {[dict exists $pins $terminal]} {
        return [dict get $pins $terminal]
    }
    fail pins "no net for $letter.$terminal"
}

proc kindred::check_pins {pins letters terminals} {
    if {[catch {dict size $pins}]} {
        fail pins "'$pins' is not a dict"
    }
    dict for {key net} $pins {
        if {[regexp {^([A-Z])\.([a-z][a-z0-9]*)$} $key -> letter terminal]} {
            if {$letter ni $letters} {
                fail pins "$key names device $letter, which the pattern does not use"
            }
        } elseif {[regexp {^[a-z][a-z0-9]*$} $key]} {
            set terminal $key
        } else {
            fail pins "'$key' is neither a terminal nor LETTER.terminal"
        }
        if {$terminal ni $terminals} {
            fail pins "'$key' has unknown terminal $terminal (one of $terminals)"
        }
        if {![is_net $net]} {
            fail pins "'$net' for $key is not a net name"
        }
    }
    foreach letter $letters {
        foreach terminal $terminals {
            net_of $pins $letter $terminal
        }
    }
}

# Lay one row of units out as diffusion islands of alternating regions and
# gate fingers. Neighbouring units share the region between them, which must
# carry one net. Where islands are allowed, units that cannot share start a
# new island instead.
# Returns a dict with islands, each a dict: regions (net of each region),
# sides (up for source nets, down for drain nets, rail for dummy regions),
# fingers (one dict per finger), feeds (device fingers next to each region).
# An end dummy shares the island's end region, and its gate and outer region
# sit on the rail (the body net), so it is an off device from the end net to
# the rail.
proc kindred::plan_row {row fingers pins dummies {islands 0}} {
    set order [plan_units $row $fingers $pins $islands]
    if {$order eq "fail"} {
        fail pattern "units of row [join $row {}] would share a diffusion region\
            without sharing its net"
    }
    set rail [net_of $pins [lindex $row 0] b]
    set plan {}
    set index 0
    foreach unit $order {
        lassign $unit first start end
        if {$start} {
            if {$index > 0} {lappend plan [finish_island $regions $sides $gates $dummies $rail]}
            set regions {}
            set sides {}
            set gates {}
        }
        set letter [lindex $row $index]
        set nets [unit_regions $letter $first $fingers $pins]
        set other [expr {$first eq "s" ? "d" : "s"}]
        for {set k [expr {$start ? 0 : 1}]} {$k <= $fingers} {incr k} {
            lappend regions [lindex $nets $k]
            lappend sides [expr {($k % 2 ? $other : $first) eq "s" ? "up" : "down"}]
        }
        for {set f 0} {$f < $fingers} {incr f} {
            lappend gates [dict create kind device letter $letter unit $index \
                net [net_of $pins $letter g]]
        }
        incr index
    }
    lappend plan [finish_island $regions $sides $gates $dummies $rail]

    # one bus a net: a net may leave the row upwards or downwards, not both
    set direction {}
    foreach island $plan {
        foreach net [dict get $island regions] side [dict get $island sides] {
            if {$side eq "rail"} continue
            if {[dict exists $direction $net] && [dict get $direction $net] ne $side} {
                fail pins "net $net is a source of one unit and a drain of another in row\
                    [join $row {}], which one row cannot route"
            }
            dict set direction $net $side
        }
    }
    return [dict create islands $plan]
}

# Lay one row of resistor units out, each a strip with its r0 end at the
# top and its r1 end at the bottom, between end dummies on the rail. Units
# share nothing, so any order fits.
proc kindred::plan_res_row {row pins dummies wn} {
    set rail [net_of $pins [lindex $row 0] b]
    set units {}
    set direction {}
    foreach letter $row {
        set top [net_of $pins $letter r0]
        set bottom [net_of $pins $letter r1]
        foreach net [list $top $bottom] side {up down} {
            if {[dict exists $direction $net] && [dict get $direction $net] ne $side} {
                fail pins "net $net is a top (r0) end and a bottom (r1) end in row\
                    [join $row {}], which one row cannot route (a resistor's ends\
                    may be swapped, so two in series can meet at their r1 ends)"
            }
            dict set direction $net $side
        }
        lappend units [dict create kind device letter $letter top $top bottom $bottom]
    }
    set dummy [dict create kind dummy letter {} top $rail bottom $rail]
    for {set k 0} {$k < $dummies} {incr k} {
        set units [linsert $units 0 $dummy]
        lappend units $dummy
    }
    set count [llength $units]
    return [dict create units $units \
        width [expr {$count * $wn + ($count - 1) * [rule res_space]}]]
}

# Add the end dummies to an island and count the fingers each region feeds.
proc kindred::finish_island {regions sides gates dummies rail} {
    for {set k 0} {$k < $dummies} {incr k} {
        set regions [linsert $regions 0 $rail]
        lappend regions $rail
        set sides [linsert $sides 0 rail]
        lappend sides rail
        set gates [linsert $gates 0 [dict create kind dummy letter {} unit -1 net $rail]]
        lappend gates [dict create kind dummy letter {} unit -1 net $rail]
    }
    set feeds {}
    set total [llength $gates]
    for {set r 0} {$r <= $total} {incr r} {
        set n 0
        if {$r > 0 && [dict get [lindex $gates [expr {$r - 1}]] kind] eq "device"} {incr n}
        if {$r < $total && [dict get [lindex $gates $r] kind] eq "device"} {incr n}
        lappend feeds $n
    }
    return [dict create regions $regions sides $sides fingers $gates feeds $feeds]
}

proc kindred::unit_regions {letter first fingers pins} {
    set other [expr {$first eq "s" ? "d" : "s"}]
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [net_of $pins $letter [expr {$k % 2 ? $other : $first}]]
    }
    return $nets
}

# Choose source-first or drain-first for every unit so that neighbours share
# only regions of one net. Depth-first: sharing before a new island, and
# source-first before drain-first. In a row that reads the same both ways
# the right half mirrors the left, so that islands and regions sit
# symmetrically about the axis. Returns one {first start end} triple a
# unit, start being 1 where the unit begins an island and end the net of its
# last region, or fail when no order fits.
proc kindred::plan_units {row fingers pins islands {sofar {}}} {
    set count [llength $row]
    set index [llength $sofar]
    if {$index == $count} {
        return $sofar
    }
    set letter [lindex $row $index]
    if {$index == 0} {
        set starts {1}
    } elseif {$islands} {
        set starts {0 1}
    } else {
        set starts {0}
    }
    set firsts {s d}
    set mirror [expr {$count - 1 - $index}]
    if {$mirror < $index && [lreverse $row] eq $row} {
        set first [lindex $sofar $mirror 0]
        if {$fingers % 2} {
            set first [expr {$first eq "s" ? "d" : "s"}]
        }
        set firsts [list $first]
        if {$mirror + 1 < $index} {
            set start [lindex $sofar [expr {$mirror + 1}] 1]
            if {$start ni $starts} {return fail}
            set starts [list $start]
        }
    }
    set previous [lindex [lindex $sofar end] 2]
    foreach start $starts {
        foreach first $firsts {
            set nets [unit_regions $letter $first $fingers $pins]
            if {!$start && [lindex $nets 0] ne $previous} continue
            set plan [plan_units $row $fingers $pins $islands \
                [concat $sofar [list [list $first $start [lindex $nets end]]]]]
            if {$plan ne "fail"} {
                return $plan
            }
        }
    }
    return fail
}

# Merge over defaults and check every key. Returns the merged dict with
# derived values: wn and ln (nm), rows, letters, plans. A primitive whose
# rows may break into diffusion islands passes islands 1. A primitive named
# in the call has its own letter check run before the pins are looked up.
proc kindred::validate {params defaults {kit ""} {islands 0} {primitive ""}} {
    variable keys
    variable devices
    variable kit_name
    if {[catch {dict size $params}]} {
        fail file "parameters are not a dict"
    }
    dict for {key value} $params {
        if {$key ni $keys} {
            fail $key "unknown key (known: $keys)"
        }
    }
    set params [dict merge $defaults $params]
    foreach key $keys {
        if {![dict exists $params $key]} {
            fail $key "missing"
        }
    }
    if {[dict get $params kit] ne $kit_name} {
        fail kit "kit '[dict get $params kit]' is not $kit_name"
    }
    if {$kit ne "" && $kit ne $kit_name} {
        fail kit "the loaded kit '$kit' is not $kit_name"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $params name]]} {
        fail name "'[dict get $params name]' is not a cell name"
    }
    set device [dict get $params device]
    if {![dict exists $devices $device]} {
        fail device "'$device' is not one of [dict keys $devices]"
    }
    set info [dict get $devices $device]
    variable kinds
    set named [dict get $params primitive]
    if {[info exists kinds($named)] && $kinds($named) ne [dict get $info kind]} {
        set wanted [dict get {mos "a transistor" res "a resistor"} $kinds($named)]
        fail device "$named draws $wanted, not $device"
    }
    set wn [to_nm w [dict get $params w]]
    set ln [to_nm l [dict get $params l]]
    if {[dict get $info kind] eq "mos"} {
        if {$wn < [dict get $info wmin] || $wn > [dict get $info wmax]} {
            fail w "[dict get $params w] um is outside [expr {[dict get $info wmin] / 1000.0}]\
                to [expr {[dict get $info wmax] / 1000.0}] um for $device"
        }
    } elseif {$wn ni [dict get $info widths]} {
        fail w "[dict get $params w] um is not a width of $device\
            ([lmap width [dict get $info widths] {expr {$width / 1000.0}}] um)"
    }
    if {$ln < [dict get $info lmin] || $ln > [dict get $info lmax]} {
        fail l "[dict get $params l] um is outside [expr {[dict get $info lmin] / 1000.0}]\
            to [expr {[dict get $info lmax] / 1000.0}] um for $device"
    }
    check_integer $params fingers 1 64
    check_integer $params dummies 0 4
    set guard [dict get $params guard]
    if {$guard ni {ptap ntap none}} {
        fail guard "'$guard' is not ptap, ntap or none"
    }
    if {$guard eq "none" && [dict get $params dummies] > 0} {
        fail dummies "end dummies tie to the ring, so guard none needs dummies 0"
    }
    if {[dict get $info kind] eq "mos"} {
        set polarity [dict get $info polarity]
        if {$polarity eq "n" && $guard eq "ntap"} {
            fail guard "an ntap ring cannot tie the body of $device"
        }
        if {$polarity eq "p" && $guard ne "ntap"} {
            fail guard "$device needs an ntap ring in its n-well"
        }
    } elseif {$guard eq "ntap"} {
        fail guard "$device sits on the substrate, which an ntap ring cannot tie"
    }
    set rows [pattern_rows [dict get $params pattern]]
    set centroids [check_centroid $rows]
    set letters [dict keys $centroids]
    if {$primitive ne "" && [llength [info commands ::kindred::${primitive}_letters]]} {
        ${primitive}_letters $letters
    }
    set counts [unit_counts $params $letters]
    foreach letter $letters {
        set units 0
        foreach row $rows {
            incr units [llength [lsearch -all $row $letter]]
        }
        if {$units != [dict get $counts $letter]} {
            fail multiplier "device $letter has $units units in the pattern,\
                not [dict get $counts $letter]"
        }
    }
    set symmetry [pattern_symmetry $rows]
    if {$symmetry eq "mirror" && [dict get $info kind] eq "mos"} {
        check_centre_units $rows [dict get $params fingers]
    }
    set pins [dict get $params pins]
    check_pins $pins $letters [dict get $info terminals]
    set bodies [lsort -unique [lmap letter $letters {net_of $pins $letter b}]]
    if {[llength $bodies] > 1} {
        fail pins "every device needs the one body net that the ring and the dummies\
            carry, not [join $bodies { and }]"
    }
    set groups [dict get $params groups]
    if {[catch {dict size $groups}]} {
        fail groups "'$groups' is not a dict"
    }
    if {$guard eq "none" && [dict size $groups] > 0} {
        fail groups "guard none leaves [join [dict keys $groups] {, }] without the ring\
            that the layout check measures a group against, so it needs groups {}\
            or a ptap or ntap ring"
    }
    dict for {group members} $groups {
        if {![is_net $group]} {
            fail groups "'$group' is not a group name"
        }
        foreach letter $members {
            if {$letter ni $letters} {
                fail groups "group $group names device $letter, which the pattern does not use"
            }
        }
    }
    set plans {}
    foreach row $rows {
        if {[dict get $info kind] eq "mos"} {
            lappend plans [plan_columns [plan_row $row [dict get $params fingers] $pins \
                [dict get $params dummies] $islands] $wn]
        } else {
            lappend plans [plan_res_row $row $pins [dict get $params dummies] $wn]
        }
    }
    check_row_widths $rows $plans $ln
    dict set params wn $wn
    dict set params ln $ln
    dict set params rows $rows
    dict set params letters $letters
    dict set params counts $counts
    dict set params centroids $centroids
    dict set params symmetry $symmetry
    dict set params plans $plans
    dict set params info $info
    return $params
}
