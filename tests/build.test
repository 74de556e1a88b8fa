# Magic batch entry on bad cell dicts: refused, key named, nothing written

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]

# Runs tools/build.tcl on one dict into a fresh directory. Returns whether
# the exit code was non-zero, whether the output names the key, and the
# names left in the directory.
proc build {cell key} {
    set out [exec mktemp -d]
    set status [catch {
        exec env KINDRED_CELL=$cell KINDRED_OUT=$out \
            magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root tools build.tcl] </dev/null 2>@1
    } output options]
    set left [lsearch -all -inline -not -regexp \
        [glob -nocomplain -tails -directory $out .* *] {^\.\.?$}]
    file delete -force $out

    if {$status == 0} {
        set code 0
    } else {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return [list $errorcode $output]
        }
        set code [lindex $errorcode 2]
    }
    set named [expr {[string first "kindred: $key: " $output] >= 0}]
    return [list [expr {$code != 0}] $named [lsort $left]]
}

test build-magic {magic is on PATH} -body {
    expr {[auto_execok magic] ne ""}
} -result 1

test build-unknown-key {a dict with an unknown key} -body {
    build [file join $cases unknown_key.tcl] spacing
} -result {1 1 {}}

test build-nokit {a dict for the kit nokit} -body {
    build [file join $cases kit_nokit.tcl] kit
} -result {1 1 {}}

test build-missing {a dict file that does not exist} -body {
    build [file join $cases no_such_cell.tcl] file
} -result {1 1 {}}

test build-garbled {a dict file with an unbalanced brace} -body {
    build [file join $cases garbled_brace.tcl] file
} -result {1 1 {}}

test build-mirror-ratio {a mirror dict whose ratio the pattern cannot hold} -body {
    build [file join $cases mirror_ratio.tcl] multiplier
} -result {1 1 {}}

test build-mirror-garbled {a mirror dict whose multiplier has lost a count} -body {
    build [file join $cases mirror_garbled.tcl] multiplier
} -result {1 1 {}}

test build-mirror-missing {a mirror dict without its pins} -body {
    build [file join $cases mirror_missing.tcl] pins
} -result {1 1 {}}

test build-pair-middle-unit {a lone one-finger unit in a mirrored row} -body {
    build [file join $cases pair_three_rows_one_finger.tcl] pattern
} -result {1 1 {}}

test build-pair-row-widths {rotated rows an odd count of grid steps apart in width} -body {
    build [file join $cases pair_rows_odd_width.tcl] pattern
} -result {1 1 {}}

test build-quad-missing {a cross-quad dict without its pins} -body {
    build [file join $cases quad_missing.tcl] pins
} -result {1 1 {}}

test build-quad-neighbour {a cross-quad row with a unit of each pair} -body {
    build [file join $cases quad_neighbour.tcl] pattern
} -result {1 1 {}}

test build-resistor-garbled {a resistor dict whose pins have lost a net} -body {
    build [file join $cases resistor_garbled.tcl] pins
} -result {1 1 {}}

test build-resistor-width {a resistor width the kit lacks} -body {
    build [file join $cases resistor_width.tcl] w
} -result {1 1 {}}

test build-ring-three-units {a ring test cell of three one-finger units} -body {
    build [file join $cases ring_three_units.tcl] pattern
} -result {1 1 {}}

test build-ring-two-units {a ring test cell of two one-finger units} -body {
    build [file join $cases ring_two_units.tcl] pattern
} -result {0 0 {gds mag}}

# Magic's full DRC flags LU.2 on each past case, drawn with the reach check
# turned off, and passes each inside case
test build-quad-reach-past {a quad too wide for a tap's reach} -body {
    build [file join $cases quad_reach_past.tcl] guard
} -result {1 1 {}}

test build-quad-reach-inside {a quad just inside a tap's reach across} -body {
    build [file join $cases quad_reach_inside.tcl] guard
} -result {0 0 {gds mag}}

test build-quad-reach-tall-past {a quad too tall for a tap's reach} -body {
    build [file join $cases quad_reach_tall_past.tcl] guard
} -result {1 1 {}}

test build-quad-reach-tall-inside {a quad just inside a tap's reach from above and below} -body {
    build [file join $cases quad_reach_tall_inside.tcl] guard
} -result {0 0 {gds mag}}

cleanupTests
