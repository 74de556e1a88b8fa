# Row conditions reach the benches from outside

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval bench_params {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {
        pair     {diff_pair_interdigitated diff_pair_single_finger diff_pair_centroid
                  diff_pair_minimum diff_pair_long}
        mirror   {mirror_simple mirror_cascode}
        quad     {cross_quad}
        resistor {resistor_array}
    }
    variable figures {pair offset_uv mirror ratio_error_pct quad offset_uv resistor ratio_error_pct}
    variable jobs [dict create]
    variable results [dict create]
}

# Each bench once without its row's conditions
proc bench_params::start_all {} {
    variable root
    variable benches
    variable work
    variable jobs
    set work [exec mktemp -d]
    dict for {bench cells} $benches {
        set body [spice::body [file join $root benches primitives $bench.sp]]
        set schematics [lmap cell $cells {file join $root cells $cell.spice}]
        set deck [spice::deck "$bench bench without its row's conditions" $schematics $body]
        dict set jobs $bench [spice::start [file join $work $bench] $deck]
    }
}

# Names the deck gives a .param default that the row sets
proc bench_params::defaults {bench} {
    variable root
    set text [spice::read_text [file join $root benches primitives $bench.sp]]
    set found {}
    foreach name [dict keys [spice::row_params $root $bench]] {
        if {[regexp -line "^\\.param\\s+$name\\s*=" $text]} {
            lappend found $name
        }
    }
    return $found
}

if {[catch {bench_params::start_all} message]} {
    set bench_params::setup_error $message
}

foreach bench {pair mirror quad resistor} {
    test bench_params-$bench-default "the $bench deck gives no default to its row's conditions" \
        -body [list bench_params::defaults $bench] -result {}

    test bench_params-$bench-missing "the $bench deck fails without its row's conditions" -body {
        set result [spice::cached ::bench_params $bench]
        list [expr {[dict get $result status] != 0}] \
            [llength [spice::values [dict get $result log] [dict get $::bench_params::figures $bench]]] \
            [regexp {Undefined parameter} [dict get $result log]]
    } -result {1 0 1}
}

test bench_params-rows {every bench with a row has its condition} -body {
    lmap bench {pair mirror quad resistor} {dict keys [spice::row_params $bench_params::root $bench]}
} -result {tail_ua reference_ua tail_ua test_ua}

test bench_params-no-row {a bench without a row is refused} -body {
    catch {spice::row_params $bench_params::root phase}
} -result 1

# A limits file that is missing or whose condition does not parse
proc bench_params::fake_root {text} {
    set root [exec mktemp -d]
    file mkdir [file join $root signoff]
    if {$text ne ""} {
        spice::write_text [file join $root signoff primitives.limits.toml] $text
    }
    return $root
}

test bench_params-missing-limits {a root without the limits file is refused} -body {
    set root [bench_params::fake_root {}]
    set refused [catch {spice::row_params $root pair} message]
    file delete -force $root
    list $refused [string match {no limits file*} $message]
} -result {1 1}

test bench_params-garbled-limits {a condition that does not parse is refused} -body {
    set root [bench_params::fake_root "\[\[spec\]\]\nfigure = \"pair.offset_uv\"\nat = {tail_ua = forty}\n"]
    set refused [catch {spice::row_params $root pair} message]
    file delete -force $root
    list $refused [string match {unparsed condition*} $message]
} -result {1 1}

spice::finish_cases ::bench_params
cleanupTests
