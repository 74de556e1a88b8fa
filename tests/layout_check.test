# Matched-group layout check: geometry procs on made-up shapes, then the
# Magic check on drawn cells with planted faults

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
source [file join $root check layout.tcl]

# made-up group: one row D A B B A D of 10-unit fingers at a 20-unit pitch,
# and a ptap ring whose inner edge lies gap units from the row on every side
proc finger {letter x {shift 0}} {
    return [dict create kind mos box [list $x 0 [expr {$x + 10}] 100] \
        unit [list $x 0 [expr {$x + 10}] 100] area 1000 \
        cx2 [expr {2 * $x + 10 + $shift}] cy2 100 letter $letter \
        gate [list g$letter] terminals {}]
}

proc row {{shift 0} {letters {dummy A B B A dummy}}} {
    set x 0
    set fingers {}
    foreach letter $letters {
        lappend fingers [finger $letter $x [expr {$letter eq "A" ? $shift : 0}]]
        incr x 20
    }
    return $fingers
}

proc ring {gap {open 0}} {
    set x0 [expr {-$gap}]
    set y0 [expr {-$gap}]
    set x1 [expr {110 + $gap}]
    set y1 [expr {100 + $gap}]
    set top [list [list psubdiff [list [expr {$x0 - 20}] $y1 [expr {$x1 + 20}] [expr {$y1 + 20}]] vss]]
    if {$open} {
        set top [list \
            [list psubdiff [list [expr {$x0 - 20}] $y1 54 [expr {$y1 + 20}]] vss] \
            [list psubdiff [list 55 $y1 [expr {$x1 + 20}] [expr {$y1 + 20}]] vss]]
    }
    return [list {*}$top \
        [list psubdiff [list [expr {$x0 - 20}] [expr {$y0 - 20}] [expr {$x1 + 20}] $y0] vss] \
        [list psubdiff [list [expr {$x0 - 20}] $y0 $x0 $y1] vss] \
        [list psubdiff [list $x1 $y0 [expr {$x1 + 20}] $y1] vss]]
}

proc line {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {return $line}
    }
    return "no $name line"
}

test layout-region-canonical {one region drawn two ways gives one slab list} -body {
    expr {[check::region {{0 0 10 10} {10 0 20 10}}] eq [check::region {{0 0 20 5} {0 5 20 10}}]}
} -result 1

test layout-region-minus {a rectangle moved by one unit leaves a one-unit sliver} -body {
    check::region_minus [check::region {{1 0 11 10}}] [check::region {{0 0 10 10}}]
} -result {10 {10 0}}

test layout-fill-closed {the fill stays inside a closed ring and covers its hole} -body {
    check::fill [lmap shape [ring 40] {lindex $shape 1}] 110 100
} -result {closed {-40 -40 150 140}}

test layout-fill-gap {a one-unit gap lets the fill out} -body {
    lindex [check::fill [lmap shape [ring 40 1] {lindex $shape 1}] 110 100] 0
} -result open

# the ring of 40 with its top side ending where the right side begins,
# touching it at one corner point, or overlapping it by one unit square
proc corner_ring {overlap} {
    set shapes [ring 40]
    lset shapes 0 1 [list -60 140 [expr {150 + $overlap}] 160]
    lset shapes 3 1 [list 150 -40 170 [expr {140 + $overlap}]]
    return [lmap shape $shapes {lindex $shape 1}]
}

test layout-fill-corner {sides that touch only at a corner point let the fill out} -body {
    lindex [check::fill [corner_ring 0] 110 100] 0
} -result open

test layout-fill-corner-overlap {sides that overlap by one unit square keep it in} -body {
    check::fill [corner_ring 1] 110 100
} -result {closed {-40 -40 150 140}}

test layout-worst-order {the worst is found in both orders} -body {
    list [check::worst {{0.5 A} {1.5 B}}] [check::worst {{1.5 A} {0.5 B}}]
} -result {{1.5 B} {1.5 A}}

test layout-nearest-order {the nearest is found in both orders} -body {
    list [check::nearest {{400 A} {1000 B}}] [check::nearest {{1000 A} {400 B}}]
} -result {{400 A} {400 B}}

test layout-ring-inside {a ring 2.000 um from the dummies is the group's own} -body {
    line [check::group {A B} mirror 1 [ring 400] [row]] Ring
} -result {Ring PASS {closed, 2.000 um from the dummies}}

test layout-ring-past {a ring 2.005 um from the dummies is not} -body {
    line [check::group {A B} mirror 1 [ring 401] [row]] Ring
} -result {Ring FAIL {no ring within 2.000 um of the dummies, the nearest tap is 2.005 um away}}

test layout-ring-own-first {own ring listed before a foreign one} -body {
    line [check::group {A B} mirror 1 [concat [ring 100] [ring 1000]] [row]] Ring
} -result {Ring PASS {closed, 0.500 um from the dummies}}

test layout-ring-own-last {own ring listed after a foreign one} -body {
    line [check::group {A B} mirror 1 [concat [ring 1000] [ring 100]] [row]] Ring
} -result {Ring PASS {closed, 0.500 um from the dummies}}

test layout-ring-open-foreign {an open own ring inside a closed foreign ring, both orders} -body {
    list [lindex [line [check::group {A B} mirror 1 [concat [ring 100 1] [ring 1000]] [row]] Ring] 1] \
        [lindex [line [check::group {A B} mirror 1 [concat [ring 1000] [ring 100 1]] [row]] Ring] 1]
} -result {FAIL FAIL}

proc strip {gap} {
    return [list [list psubdiff [list -40 [expr {100 + $gap}] 150 [expr {120 + $gap}]] vss]]
}

test layout-ring-strip-first {a tap strip nearer than the closed ring, listed first} -body {
    line [check::group {A B} mirror 1 [concat [strip 100] [ring 300]] [row]] Ring
} -result {Ring PASS {closed, 1.500 um from the dummies}}

test layout-ring-strip-last {a tap strip nearer than the closed ring, listed last} -body {
    line [check::group {A B} mirror 1 [concat [ring 300] [strip 100]] [row]] Ring
} -result {Ring PASS {closed, 1.500 um from the dummies}}

test layout-centroid-inside {a device one grid unit off its centre passes} -body {
    line [check::group {A B} mirror 1 [ring 100] [row 2]] Centroid
} -result {Centroid PASS {worst A at 5.00 nm from the centre}}

test layout-centroid-past {a device just over one grid unit off fails} -body {
    line [check::group {A B} mirror 1 [ring 100] [row 2.02]] Centroid
} -result {Centroid FAIL {worst A at 5.05 nm from the centre}}

test layout-centroid-order {the worst device is named whichever comes first} -body {
    list [lindex [line [check::group {A B} mirror 1 [ring 100] [row 4]] Centroid] 2] \
        [lindex [line [check::group {B A} mirror 1 [ring 100] [row 4]] Centroid] 2]
} -result {{worst A at 10.00 nm from the centre} {worst A at 10.00 nm from the centre}}

test layout-dummies-left {a row without its left dummy} -body {
    line [check::group {A B} mirror 1 [ring 100] [row 0 {A B B A dummy}]] Dummies
} -result {Dummies FAIL {row 1 left end has 0, 1 expected}}

test layout-dummies-right {a row without its right dummy} -body {
    line [check::group {A B} mirror 1 [ring 100] [row 0 {dummy A B B A}]] Dummies
} -result {Dummies FAIL {row 1 right end has 0, 1 expected}}

test layout-dummies-unknown {a finger that is no device and not on the rail} -body {
    lindex [line [check::group {A B} mirror 1 [ring 100] [row 0 {dummy A B unknown A dummy}]] Dummies] 1
} -result FAIL

test layout-missing-device {a group letter the layout does not hold} -body {
    lsort -unique [lmap line [check::group {A Z} mirror 1 [ring 100] [row]] {lindex $line 1}]
} -result FAIL

test layout-read-garbled {a .mag with a short rectangle line} -body {
    check::read_mag [file join $cases layout_garbled.mag]
} -returnCodes error -match glob -result {*is not a rectangle}

test layout-read-missing {a .mag that does not exist} -body {
    check::read_mag [file join $cases no_such_layout.mag]
} -returnCodes error -match glob -result {*not found}

# Drawn cells: each case is a cell dict drawn under its own name, with an
# edit script applied, then one Magic run checks them all.
set work [exec mktemp -d]

# a library cell's dict, or else a case's
proc dict_path {dict} {
    set path [file join $::root cells $dict]
    if {![file exists $path]} {set path [file join $::cases $dict]}
    return $path
}

proc make_case {dict name {edit ""}} {
    set edit_path [expr {$edit eq "" ? "" : [file join $::cases $edit]}]
    exec env KINDRED_CELL=[dict_path $dict] KINDRED_NAME=$name \
        KINDRED_OUT=$::work KINDRED_EDIT=$edit_path \
        magic -dnull -noconsole -rcfile $::magicrc \
        [file join $::root tests lib layout_case.tcl] </dev/null 2>@1
    return [file join $::work $name.mag]
}

# Returns the exit code and the report's lines.
proc run_check {entries} {
    set report [file join $::work report.txt]
    file delete $report
    set code 0
    if {[catch {
        exec env KINDRED_CHECK=$entries KINDRED_CHECK_REPORT=$report \
            magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root check matched.tcl] </dev/null 2>@1
    } output options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {error $output}
        set code [lindex $errorcode 2]
    }
    set channel [open $report r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [list $code $lines]
}

# the line of one case and check, as {STATE TEXT}
proc case_line {name check} {
    foreach line $::checked {
        if {[lindex $line 0] eq $name && [lindex $line 2] eq $check} {
            return [list [lindex $line 3] [lrange $line 4 end]]
        }
    }
    return "no line for $name $check"
}

set pair cells/diff_pair_interdigitated.tcl
set good {}
set bad {}
set built [expr {![catch {
    foreach {name dict edit} {
        case_pair diff_pair_interdigitated.tcl {}
        case_centroid diff_pair_centroid.tcl {}
        case_quad cross_quad.tcl {}
        case_column_stubs_both cross_quad.tcl layout_column_stubs_both.tcl
        case_cascode_narrow mirror_cascode_narrow.tcl {}
        case_floating_pair diff_pair_interdigitated.tcl layout_floating_pair.tcl
    } {
        lappend good [list [dict_path $dict] [make_case $dict $name $edit]]
    }
    foreach {name dict edit} {
        case_ring_gap diff_pair_interdigitated.tcl layout_ring_gap.tcl
        case_foreign_ring diff_pair_interdigitated.tcl layout_foreign_ring.tcl
        case_both_rings diff_pair_interdigitated.tcl layout_both_rings.tcl
        case_dropped_dummy diff_pair_interdigitated.tcl layout_dropped_dummy.tcl
        case_moved_via diff_pair_interdigitated.tcl layout_moved_via.tcl
        case_centroid_3 diff_pair_interdigitated.tcl layout_centroid_3.tcl
        case_centroid_4 diff_pair_interdigitated.tcl layout_centroid_4.tcl
        case_wrong_net_mirror diff_pair_interdigitated.tcl layout_wrong_net_mirror.tcl
        case_wrong_net_rotation diff_pair_centroid.tcl layout_wrong_net_rotation.tcl
        case_ring_corner diff_pair_interdigitated.tcl layout_ring_corner.tcl
        case_ring_corner_overlap diff_pair_interdigitated.tcl layout_ring_corner_overlap.tcl
        case_column_stub cross_quad.tcl layout_column_stub.tcl
        case_cut_row cross_quad.tcl layout_cut_row.tcl
        case_floating_one diff_pair_interdigitated.tcl layout_floating_one.tcl
        case_floating_tied diff_pair_interdigitated.tcl layout_floating_tied.tcl
    } {
        lappend bad [list [file join $root cells $dict] [make_case $dict $name $edit]]
    }
    set channel [open [file join $work case_wrapped.mag] w]
    puts $channel [join {
        magic {tech sky130A} {magscale 1 2} {timestamp 0}
        {use case_pair case_pair_0} {timestamp 0} {transform 1 0 300 0 1 200}
        {box -274 -471 1912 893} {<< end >>}
    } \n]
    close $channel
    lappend good [list [file join $root $pair] [file join $work case_wrapped.mag]]
    lappend bad [list [file join $root cells cross_quad.tcl] \
        [make_case cross_quad.tcl case_quad_rotated] {} rotation]
    file copy [file join $work case_pair.mag] [file join $work case_group_z.mag]
    file copy [file join $work case_pair.mag] [file join $work case_nogroup.mag]
    lappend bad [list [file join $cases layout_group_z.tcl] [file join $work case_group_z.mag]]
    lappend bad [list [file join $root $pair] [file join $work case_nogroup.mag] nogroup]
    file copy [file join $work case_pair.mag] [file join $work case_garbled_dict.mag]
    lappend bad [list [file join $cases garbled_brace.tcl] [file join $work case_garbled_dict.mag]]
    lappend bad [list [file join $root $pair] [file join $work case_missing.mag]]
    lappend bad [list [file join $root $pair] [file join $cases layout_garbled.mag]]
} message]}]
if {!$built} {puts "layout cases were not drawn: $message"}

test layout-cases-drawn {every case cell was drawn} -body {set built} -result 1

test layout-good-cells {the good cells pass every line} -body {
    lassign [run_check $good] code lines
    list $code [lindex $lines end]
} -result {0 {layout check: PASS, 32 lines}}

lassign [run_check [concat $good $bad]] checked_code checked
test layout-exit {any failing case fails the run} -body {
    list $checked_code [string match {layout check: FAIL*} [lindex $checked end]]
} -result {1 1}

test layout-wrapped {the pair placed in a wrapper cell is flattened and passes} -body {
    lmap check {Ring Symmetry Centroid Dummies} {case_line case_wrapped $check}
} -result [list {PASS {closed, 0.960 um from the dummies}} {PASS {mirror, 0.000000 um2 off}} \
    {PASS {worst A at 0.00 nm from the centre}} {PASS {1 at both ends of 1 rows}}]

test layout-good-rules {the pattern picks mirror for ABBA and the quad, rotation for AB BA} -body {
    lmap name {case_pair case_centroid case_quad} {lindex [case_line $name Symmetry] 1 0}
} -result {mirror, rotation, mirror,}

test layout-ring-gap {a one-grid-unit gap in the ring} -body {
    case_line case_ring_gap Ring
} -result {FAIL {open, the fill from the centre leaves the ring 0.960 um from the dummies}}

test layout-ring-corner {a ring whose top and right sides touch only at a corner point} -body {
    case_line case_ring_corner Ring
} -result {FAIL {open, the fill from the centre leaves the ring 0.960 um from the dummies}}

test layout-ring-corner-overlap {the same ring with a 2 x 2 unit square across the corner} -body {
    case_line case_ring_corner_overlap Ring
} -result {PASS {closed, 0.960 um from the dummies}}

# Finding C6 of the review of the primitives. The stub is 0.26 x 0.57 um,
# 0.1482 um2, and its mirror image lands on nothing.
test layout-column-stub {a one-sided metal1 stub on a quad net column outside the ring} -body {
    set line [case_line case_column_stub Symmetry]
    list [lindex $line 0] [string match {mirror, 0.148200 um2 off, first metal1 of * outside the ring at*lands on no metal1} [lindex $line 1]]
} -result {FAIL 1}

test layout-column-stub-alone {the stub fails only the symmetry line} -body {
    lmap check {Ring Centroid Dummies} {lindex [case_line case_column_stub $check] 0}
} -result {PASS PASS PASS}

# An eight-row quad whose top row floated passed the dummy line with seven
# rows, because a row of unknown fingers counts for no group
test layout-cut-row {a quad whose top row is cut off from its nets fails the dummy line} -body {
    case_line case_cut_row Dummies
} -result {FAIL {3 rows hold the group's devices, the pattern has 4}}

test layout-cascode-narrow {a cascode row narrower than its mirror row has the ring as close} -body {
    lmap line $checked {
        if {[lindex $line 0] ne "case_cascode_narrow" || [lindex $line 2] ne "Ring"} continue
        lrange $line 1 end
    }
} -result {{mirror Ring PASS closed, 0.960 um from the dummies} {cascode Ring PASS closed, 0.960 um from the dummies}}

test layout-foreign-ring {own ring removed inside a ring 3 um further out (R8)} -body {
    lindex [case_line case_foreign_ring Ring] 0
} -result FAIL

test layout-both-rings {own ring inside a foreign ring is found} -body {
    case_line case_both_rings Ring
} -result {PASS {closed, 0.960 um from the dummies}}

test layout-dropped-dummy {one end dummy removed fails the symmetry line (R7)} -body {
    lmap check {Ring Symmetry Centroid Dummies} {case_line case_dropped_dummy $check}
} -match glob -result {{PASS *} {FAIL {mirror, *lands on no *}} {PASS *} {FAIL {row 1 left end has 0, 1 expected}}}

# The moved via1 leaves a one-unit sliver on each side on via1 and on the
# metal2 bus. The metal1 strap is exactly as wide as the via, so on metal1
# only the untouched side leaves one: 5 x 52 units x 1 unit x 25e-6 um2.
test layout-moved-via {one via1 moved by one grid unit off its mirror} -body {
    lindex [case_line case_moved_via Symmetry] 1 1
} -result 0.006500

test layout-moved-via-alone {the moved via1 fails only the symmetry line} -body {
    lmap check {Ring Centroid Dummies} {lindex [case_line case_moved_via $check] 0}
} -result {PASS PASS PASS}

# B has four 0.5 x 2 um fingers. The fourth finger from the left is centred
# 79 units left of the axis, so e units of gate added to its left sit
# 129 + e/2 units out: e (129 + e/2) / (400 + e) units, times 5 nm.
test layout-centroid-3 {a B finger 3 units longer: 4.86 nm, inside one grid unit} -body {
    case_line case_centroid_3 Centroid
} -result {PASS {worst B at 4.86 nm from the centre}}

test layout-centroid-4 {a B finger 4 units longer: 6.49 nm, past one grid unit} -body {
    case_line case_centroid_4 Centroid
} -result {FAIL {worst B at 6.49 nm from the centre}}

test layout-wrong-net-mirror {mirrored shapes on swapped drain nets} -body {
    set line [case_line case_wrong_net_mirror Symmetry]
    list [lindex $line 0] [string match {mirror,*lands on another net's*} [lindex $line 1]]
} -result {FAIL 1}

test layout-floating-pair {two floating metal1 squares, mirror images of each other (C9)} -body {
    case_line case_floating_pair Symmetry
} -result {PASS {mirror, 0.000000 um2 off}}

test layout-floating-one {one floating metal1 square on one side} -body {
    set line [case_line case_floating_one Symmetry]
    list [lindex $line 0] [string match {mirror,*first floating metal1 at*lands on no metal1} \
        [lindex $line 1]]
} -result {FAIL 1}

test layout-floating-tied {a square tied to the ring's net whose image floats} -body {
    set line [case_line case_floating_tied Symmetry]
    list [lindex $line 0] [string match {mirror,*first*metal1*lands on another net's metal1} [lindex $line 1]]
} -result {FAIL 1}

test layout-wrong-net-rotation {rotated shapes on swapped drain nets} -body {
    set line [case_line case_wrong_net_rotation Symmetry]
    list [lindex $line 0] [string match {rotation,*lands on another net's*} [lindex $line 1]]
} -result {FAIL 1}

test layout-quad-rotated {the quad checked under rotation fails (B3)} -body {
    lindex [case_line case_quad_rotated Symmetry] 0
} -result FAIL

test layout-group-letter-fails {the group of device Z fails every line} -body {
    set states {}
    foreach line $checked {
        if {[lindex $line 0] eq "case_group_z"} {lappend states [lindex $line 3]}
    }
    lsort -unique $states
} -result FAIL

proc error_line {name} {
    foreach line $::checked {
        if {[lindex $line 0] eq $name && [lindex $line 1] eq "ERROR"} {return [lrange $line 2 end]}
    }
    return "no error line for $name"
}

test layout-no-group {a group name the cell does not declare} -body {
    error_line case_nogroup
} -match glob -result {*no group 'nogroup'*}

test layout-garbled-dict {a garbled cell dict} -body {
    error_line case_garbled_dict
} -match glob -result {*file: cell dict*}

test layout-missing-mag {a layout that does not exist} -body {
    set found 0
    foreach line $checked {
        if {[string match {*ERROR*case_missing.mag not found*} $line]} {set found 1}
    }
    set found
} -result 1

test layout-garbled-mag {a garbled layout} -body {
    set found 0
    foreach line $checked {
        if {[string match {*ERROR*layout_garbled.mag*is not a rectangle*} $line]} {set found 1}
    }
    set found
} -result 1

test layout-no-entry {no cell named} -body {
    run_check {}
} -result {1 {{layout check: KINDRED_CHECK names no cell} {layout check: FAIL, 1 failed or could not run, 0 lines}}}

file delete -force $work
cleanupTests
