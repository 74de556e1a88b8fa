# Row planning and contact counts, without Magic

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kindred

set shared {A.d outp A.g inp B.d outn B.g inn s tail b vss}
set split {A.d outp A.g inp A.s sa B.d outn B.g inn B.s sb b vss}

proc islands {row fingers pins dummies {allow 0}} {
    set plan [kindred::plan_row [split $row {}] $fingers $pins $dummies $allow]
    lmap island [dict get $plan islands] {dict get $island regions}
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {return ok}
    return [lindex [dict get $options -errorcode] 1]
}

test plan-two-finger {ABBA, two fingers a unit: one strip, common source between units} -body {
    islands ABBA 2 $shared 1
} -result {{vss tail outp tail outn tail outn tail outp tail vss}}

test plan-two-finger-feeds {end source regions feed one finger, dummy regions none} -body {
    set plan [kindred::plan_row {A B B A} 2 $shared 1]
    dict get [lindex [dict get $plan islands] 0] feeds
} -result {0 1 2 2 2 2 2 2 2 1 0}

test plan-two-finger-sides {sources go up, drains down, dummy regions to the rail} -body {
    set plan [kindred::plan_row {A B B A} 2 $shared 1]
    dict get [lindex [dict get $plan islands] 0] sides
} -result {rail up down up down up down up down up rail}

test plan-one-finger {ABBA, one finger a unit: the row ends in A's drain} -body {
    islands ABBA 1 $shared 1
} -result {{vss outp tail outn tail outp vss}}

test plan-two-dummies {two dummies a side put two rail regions at each end} -body {
    islands ABBA 2 $shared 2
} -result {{vss vss tail outp tail outn tail outn tail outp tail vss vss}}

test plan-split-refused {separate sources cannot share a strip without islands} -body {
    refusal {kindred::plan_row {A B B A} 2 $split 1 0}
} -result pattern

test plan-split-islands {separate sources on islands, mirrored about the axis} -body {
    islands ABBA 2 $split 1 1
} -result {{vss sa outp sa vss} {vss sb outn sb outn sb vss} {vss sa outp sa vss}}

test plan-split-islands-one-finger {one-finger units on islands, the right half flipped} -body {
    islands ABBA 1 $split 1 1
} -result {{vss sa outp vss} {vss sb outn sb vss} {vss outp sa vss}}

test plan-shared-no-islands {with islands allowed, units that can share still share} -body {
    islands ABBA 2 $shared 1 1
} -result {{vss tail outp tail outn tail outn tail outp tail vss}}

test plan-net-both-sides {a net that is A's drain and B's source is refused} -body {
    refusal {kindred::plan_row {A B B A} 2 {A.d mid A.g inp A.s tail B.d outn B.g inn B.s mid b vss} 1 1}
} -result pins

# Contact cuts in proportion to the fingers a region feeds
foreach {case width feeds widest cuts} {
    inner-2um   2000 2 2 6
    end-2um     2000 1 2 3
    dummy-2um   2000 0 2 3
    inner-1um   1000 2 2 2
    end-1um     1000 1 2 1
    lone-2um    2000 1 1 6
    inner-min    420 2 2 1
    end-min      420 1 2 1
} {
    test cuts-$case "licon cuts at W = $width nm feeding $feeds" -body {
        kindred::region_cuts $width $feeds $widest
    } -result $cuts
}

foreach {case cuts full mcon} {
    inner 6 6 4
    end   3 6 2
    one   1 1 1
} {
    test mcon-$case "mcon cuts over $cuts of $full licon cuts" -body {
        kindred::mcon_cuts $cuts $full
    } -result $mcon
}

# Contact columns: where a finger holds one contact, a region feeding two
# fingers gets two. At 0.63 um a finger holds two contacts, at 0.625 one.
proc columns {row fingers wn} {
    set plan [kindred::plan_columns [kindred::plan_row [split $row {}] $fingers $::shared 1] $wn]
    lmap island [dict get $plan islands] {dict get $island columns}
}

foreach {case row fingers wn result} {
    two-finger-min     ABBA 2 420 {{1 1 2 2 2 2 2 2 2 1 1}}
    two-finger-past    ABBA 2 625 {{1 1 2 2 2 2 2 2 2 1 1}}
    two-finger-at      ABBA 2 630 {{1 1 1 1 1 1 1 1 1 1 1}}
    one-finger-min     ABBA 1 420 {{1 1 2 2 2 1 1}}
    lone-unit-min      A    1 420 {{1 1 1 1}}
} {
    test columns-$case "contact columns of $row, $fingers fingers a unit, W = $wn nm" -body {
        columns $row $fingers $wn
    } -result $result
}

test columns-width {a two-column region is one column pitch wider} -body {
    list [kindred::region_span 1] [kindred::region_span 2]
} -result {290 650}

test columns-geometry {regions and fingers follow the columns} -body {
    kindred::row_geometry {fingers {f f} columns {1 2 1}} 150
} -result {regions {{0 290} {440 1090} {1240 1530}} fingers {{290 440} {1090 1240}} width 1530}

# Source buses: 125 mOhm a square over 5120 nm at a 320 nm bus is exactly
# 2 Ohm, so a strip whose far edge lies 5120 nm from the axis keeps the
# landing's width and one 5 nm farther gets a wider bus.
foreach {case strips result} {
    inside       {{tail up {40} 0 0}}                    {}
    past         {{tail up {35} 0 0}}                    {tail 165}
    far-first    {{tail up {35} 0 0} {tail up {5000} 0 0}} {tail 165}
    far-last     {{tail up {5000} 0 0} {tail up {35} 0 0}} {tail 165}
    far-column   {{tail up {5000 35} 0 0}}               {tail 165}
    drain        {{outp down {0} 0 0}}                   {}
} {
    test bus-$case "source bus half widths of $strips in a 10 um row" -body {
        kindred::source_bus_halves $strips 10000
    } -result $result
}

test bus-tracks {a wider bus moves its own track and the ones beyond it} -body {
    kindred::assign_tracks {{a up} {b up} {c down} {d down}} 1000 -1000 600 {a 100 c 50}
} -result {a {1100 up} b {1800 up} c {-1050 down} d {-1700 down}}

test bus-tracks-plain {without wider buses the tracks keep their pitch} -body {
    kindred::assign_tracks {{a up} {b up} {c down}} 1000 -1000 600
} -result {a {1000 up} b {1600 up} c {-1000 down}}

# Guard-ring bands: a ring side is 0.41 um wide and stands 0.4 um clear of
# each row's own box
foreach {case boxes result} {
    narrow-top    {{1000 5000 9000 8000} {0 0 10000 4000}}
                  {{600 9400 4400 8400} {-400 10400 -400 4400}}
    narrow-bottom {{0 5000 10000 8000} {1000 0 9000 4000}}
                  {{-400 10400 4600 8400} {600 9400 -400 4600}}
    step-past     {{410 5000 9590 8000} {0 0 10000 4000}}
                  {{10 9990 4400 8400} {-400 10400 -400 4400}}
    step-inside   {{405 5000 9595 8000} {0 0 10000 4000}}
                  {{-400 10400 4500 8400} {-400 10400 -400 4500}}
    equal         {{0 5000 10000 8000} {0 0 10000 4000}}
                  {{-400 10400 4500 8400} {-400 10400 -400 4500}}
} {
    test ring-bands-$case "ring bands around rows $boxes" -body {
        kindred::ring_bands $boxes 400
    } -result $result
}

test ring-bands-off-axis {rows narrower on one side and wider on the other are refused} -body {
    kindred::ring_bands {{1000 5000 10500 8000} {0 0 10000 4000}} 400
} -returnCodes error -result {kindred: rows 1 and 2 are not centred on one axis}


# Rows that share their gates

proc quad_params {changes} {
    set params [dict merge {name q primitive cross_quad
        pins {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn
            A.s sa B.s sa C.s sb D.s sb b vss}} $changes]
    kindred::cross_quad_check [kindred::validate $params [kindred::cross_quad_defaults] "" 0 cross_quad]
}

test shared-quad {the four-row quad is drawn on shared gates} -body {
    dict get [quad_params {}] shared
} -result 1

test shared-quad-eight-rows {an eight-row quad shares its rows two by two} -body {
    dict get [quad_params {multiplier 8 pattern {ABBA DCCD CDDC BAAB ABBA DCCD CDDC BAAB}}] shared
} -result 1

test shared-quad-gates-differ {rows whose fingers carry other gate nets do not share} -body {
    dict get [quad_params {pattern {ABBA CDDC DCCD BAAB}}] shared
} -result 0

proc units {changes key} {
    lmap unit [kindred::shared_units [dict get [quad_params $changes] plans]] {dict get $unit $key}
}

test shared-units-sides {the upper pair's inner bars face down, the lower pair's up} -body {
    units {} inner
} -result {bottom top}

test shared-units-four {with four pairs the upper two face down} -body {
    units {multiplier 8 pattern {ABBA DCCD CDDC BAAB ABBA DCCD CDDC BAAB}} inner
} -result {bottom bottom top top}

test shared-units-gate-nets {each pair of rows names its gap net and its inner net} -body {
    lmap unit [kindred::shared_units [dict get [quad_params {}] plans]] {
        kindred::unit_gate_nets [dict get $unit lower]
    }
} -result {{inp inn} {inn inp}}

test shared-units-split {each gap net is joined by its inner bars in the other pair} -body {
    units {} whole
} -result {0 0}

test shared-units-whole {a net that holds both gaps and no inner bars runs its gap whole} -body {
    units {pattern {ABBA DCCD DCCD ABBA}} whole
} -result {1 1}

test shared-units-whole-eight {in eight rows each gap net has inner bars elsewhere} -body {
    units {multiplier 8 pattern {ABBA DCCD CDDC BAAB ABBA DCCD CDDC BAAB}} whole
} -result {0 0 0 0}

# The block's quad keeps one drain pin a device and joins A with C and B
# with D outside its ring, so that it is drawn lean at every size the block
# may use: rows on shared gates, the middle rows on shared tracks with the
# common source run through and the drains joined, and the gate nets
# crossed. Magic's painting is stubbed, so the placement runs in tclsh.
proc box {args} {}
proc paint {args} {}

proc lean {changes} {
    set params [quad_params $changes]
    if {![dict get $params shared]} {
        return "rows not shared"
    }
    set ln [dict get $params ln]
    lassign [kindred::shared_units [dict get $params plans]] first second
    set above [kindred::row_contacts $params [kindred::row_spans [dict get $first lower] $ln] 0 down]
    set below [kindred::row_contacts $params [kindred::row_spans [dict get $second upper] $ln] 0 up]
    lassign [kindred::middle_plan $above $below] tracks joined through own
    try {
        lassign [kindred::place_shared_units $params] axis2 rows
    } finally {
        set kindred::extent {}
    }
    set terminals [kindred::row_terminals $rows]
    set nets [lmap {net list} $terminals {expr {$net ne "vss" && [llength $list] > 1 ? $net : [continue]}}]
    lassign [kindred::column_order $terminals $nets $rows] order crossed
    return [list $tracks $crossed]
}

foreach l {0.15 0.25} {
    foreach {w fingers} {0.42 4 0.5 4 1.0 1 1.0 2 1.5 3 2.0 2 2.0 3 3.0 2} {
        test lean-block-$l-$w-$fingers "a block quad of $fingers $w/$l fingers a unit is drawn lean" -body {
            lean [list w $w l $l fingers $fingers]
        } -result {{sb dd.above dc dd.below} {inp inn}}
    }
}

test lean-block-joined-drains {with A joined to C and B to D inside the cell the rows are plain} -body {
    lean {pins {A.d outp C.d outp B.d outn D.d outn A.g inp D.g inp B.g inn C.g inn
        A.s sa B.s sa C.s sb D.s sb b vss}}
} -result {rows not shared}

# strips {net side xs my0 my1}, the row above first
set above {{sb down 100 0 0} {dd down 200 0 0} {dc down 300 0 0} {sb down 400 0 0}}
set below {{sb up 100 0 0} {dc up 200 0 0} {dd up 300 0 0} {sb up 400 0 0}}

test middle-plan {a source runs through, swapped drains take three tracks} -body {
    kindred::middle_plan $above $below
} -result {{sb dd.above dc dd.below} dd sb {}}

test middle-plan-order {the joined drain is the one reaching the row end from above} -body {
    set flipped {{sb down 100 0 0} {dc down 200 0 0} {dd down 300 0 0} {sb down 400 0 0}}
    set swapped {{sb up 100 0 0} {dd up 200 0 0} {dc up 300 0 0} {sb up 400 0 0}}
    kindred::middle_plan $flipped $swapped
} -result {{sb dc.above dd dc.below} dc sb {}}

test middle-plan-own {a net of one row only keeps a track of its own} -body {
    kindred::middle_plan {{sb down 100 0 0} {x down 200 0 0}} {{sb up 100 0 0} {y up 200 0 0}}
} -result {{sb x y} {} sb {x y}}

# terminals {kind shape}: gate pads at the heights given
proc pads {args} {
    lmap y $args {list gate [list [list 0 [expr {$y - 10}] 10 [expr {$y + 10}]] [list 90 [expr {$y - 10}] 100 [expr {$y + 10}]]]}
}

test crossing-fits {upper run of the first above the second's, lower below} -body {
    kindred::crossing_fits [dict create p [pads 900 -300] q [pads 300 -900]] {p q} 0
} -result 1

test crossing-fits-swapped {the same nets named the other way round do not fit} -body {
    kindred::crossing_fits [dict create p [pads 900 -300] q [pads 300 -900]] {q p} 0
} -result 0

test crossing-fits-interleaved {interleaved terminals in one half do not fit} -body {
    kindred::crossing_fits [dict create p [pads 900 300 -300 -900] q [pads 600 100 -100 -600]] {p q} 0
} -result 0

test crossing-fits-one-half {a net with terminals in one half only does not fit} -body {
    kindred::crossing_fits [dict create p [pads 900 500] q [pads 300 -900]] {p q} 0
} -result 0

# draw_middle in a dry run: only the extent moves, nothing is painted
proc middle_dry {above below} {
    set kindred::dry 1
    try {
        kindred::draw_middle $above $below 0 1000 {}
    } finally {
        set kindred::dry 0
        set kindred::extent {}
    }
}

test middle-strips-meet {three nets that rotate between the rows meet and are refused} -body {
    catch {middle_dry {{a down 100 0 0} {b down 200 0 0} {c down 300 0 0}} \
        {{b up 100 0 0} {c up 200 0 0} {a up 300 0 0}}} message
    set message
} -result {kindred: strips from the rows above and below meet at x = 300 nm}

test middle-strips-swapped {two drains that swap between the rows are drawn} -body {
    refusal {middle_dry {{x down 100 0 0} {y down 200 0 0}} {{y up 100 0 0} {x up 200 0 0}}}
} -result ok

cleanupTests
