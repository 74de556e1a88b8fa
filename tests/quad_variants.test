# Cross-quad variants through the drawer, DRC, LVS and the layout check

package require tcltest
namespace import ::tcltest::*

namespace eval quad_variants {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable out [file join $root build quad_variants]
    variable cells {quad_pfet quad_long quad_wide quad_tall quad_no_dummies quad_outer_pairs
        quad_pfet_no_dummies quad_pfet_outer_pairs quad_eight_outer_pairs quad_eight_no_dummies
        quad_eight_mixed}
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable magic [list magic -dnull -noconsole \
        -rcfile [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]]
    variable results [dict create]
}

# Runs a command in the project's root and returns its exit status and output
proc quad_variants::run {args} {
    variable root
    set here [pwd]
    cd $root
    try {
        set status [catch {exec {*}$args 2>@1} output options]
    } finally {
        cd $here
    }
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc quad_variants::prepare {} {
    variable root
    variable cases
    variable out
    variable cells
    variable magic
    variable results
    file delete -force $out
    foreach cell $cells {
        dict set results build $cell [run env KINDRED_CELL=[file join $cases $cell.tcl] \
            KINDRED_OUT=$out {*}$magic [file join $root tools build.tcl] </dev/null]
    }
    dict set results signoff [run signoff run tests/cases/quad_variants.toml --only drc,lvs]
    set pairs [lmap cell $cells {list [file join $cases $cell.tcl] [file join $out mag $cell.mag]}]
    set report [file join $out check-layout.txt]
    set status [lindex [run env KINDRED_CHECK=$pairs KINDRED_CHECK_REPORT=$report \
        {*}$magic [file join $root check matched.tcl] </dev/null] 0]
    set text ""
    if {[file readable $report]} {
        set channel [open $report]
        set text [read $channel]
        close $channel
    }
    dict set results check [list $status $text]
}

# The verdict line of one check group in the sign-off's output
proc quad_variants::verdict {group} {
    variable results
    set output [lindex [dict get $results signoff] 1]
    if {![regexp -line "^(\\S+)\\s+$group\\s+(.*)\$" $output -> status rest]} {
        return "no $group line"
    }
    return [list $status [lindex [split $rest ,] 0]]
}

quad_variants::prepare

foreach cell $quad_variants::cells {
    test quad-variants-build-$cell "$cell is drawn" -body {
        lindex [dict get $quad_variants::results build $cell] 0
    } -result 0
}

set quad_variants::count [llength $quad_variants::cells]

test quad-variants-drc {every variant is clean in the kit's Magic and KLayout decks} -body {
    quad_variants::verdict drc
} -result [list PASS "$quad_variants::count of $quad_variants::count items passed"]

test quad-variants-lvs {every variant matches its schematic} -body {
    quad_variants::verdict lvs
} -result [list PASS "$quad_variants::count of $quad_variants::count items passed"]

# four lines a cell: Ring, Symmetry, Centroid and Dummies
test quad-variants-layout {every line of the layout check passes on every variant} -body {
    lassign [dict get $quad_variants::results check] status text
    list $status [lindex [split [string trim $text] \n] end]
} -result [list 0 "layout check: PASS, [expr {4 * $quad_variants::count}] lines"]

cleanupTests
