# Method tests of the gate delay at 500 MHz on schematics with known RC in
# front of the gates, run through the quad bench and its post as signoff
# runs them

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval gate_delay_test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable bench [file join $root benches primitives quad.sp]
    variable config [file join $root signoff primitives.toml]
    variable jobs [dict create]
    variable results [dict create]
    variable posts [dict create]
    variable farad 10e-12
    variable frequency 500e6
}

# The quad bench's post command, as the configuration gives it
proc gate_delay_test::post_command {} {
    variable config
    set text [spice::read_text $config]
    if {![regexp {name = "quad"\ndeck = "[^"]*"\npost = "([^"]*)"} $text -> command]} {
        error "no post line under the quad bench in $config"
    }
    return $command
}

# The delay of a first-order RC at the test frequency, in ps
proc gate_delay_test::hand {ohm} {
    variable farad
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    return [expr {atan($omega * $ohm * $farad) / $omega * 1e12}]
}

proc gate_delay_test::start_all {} {
    variable root
    variable cases
    variable bench
    variable work
    variable jobs
    set work [exec mktemp -d]
    set body [spice::body $bench]
    set runs {}
    foreach name {rc a_slow d_slow drive_past drive_inside} {
        lappend runs $name 1 gate_delay_$name.spice $body
    }
    set jobs [spice::start_cases "gate delay method" $root $cases {cross_quad} $work $runs \
        [spice::row_params $root quad]]
}

# Runs the post in the project's root on the raw file of one bench run and
# a netlist, as signoff does. Returns its exit status and output.
proc gate_delay_test::post {run netlist {folder {}}} {
    variable root
    variable work
    variable cases
    variable posts
    set key [list $run $netlist $folder]
    if {[dict exists $posts $key]} {
        return [dict get $posts $key]
    }
    set result [spice::cached ::gate_delay_test $run]
    if {[dict get $result status] != 0} {
        error "bench run $run failed: [dict get $result log]"
    }
    if {$folder eq ""} {
        set folder [file join $work $run]
    }
    set here [pwd]
    cd $root
    try {
        set status [catch {
            exec env SIGNOFF_NETLIST=[file join $cases $netlist] SIGNOFF_DIR=$folder \
                bash -e -o pipefail -c [post_command] 2>@1
        } output options]
    } finally {
        cd $here
    }
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    dict set posts $key [list $status $output]
    return [list $status $output]
}

# One device's figures of a net from a clean post: mean, least, greatest
proc gate_delay_test::device {run netlist net key} {
    lassign [post $run $netlist] status output
    if {$status != 0} {
        error "post failed: $output"
    }
    set pattern "^gate delay cross_quad $net $key: \\d+ gates, mean (\\S+) ps, least (\\S+) ps, greatest (\\S+) ps\$"
    set found [regexp -all -inline -line $pattern $output]
    if {[llength $found] != 4} {
        error "no single line for $net $key in: $output"
    }
    return [lrange $found 1 3]
}

# The figures of a clean post, inp then inn
proc gate_delay_test::figures {run netlist} {
    lassign [post $run $netlist] status output
    return [spice::figures [dict create status $status log $output] gate_delay_ps 2]
}

# Exit status and whether the output gives the reason
proc gate_delay_test::refusal {run netlist reason {folder {}}} {
    lassign [post $run $netlist $folder] status output
    list [expr {$status != 0}] [llength [spice::values $output gate_delay_ps]] \
        [regexp -nocase $reason $output]
}

proc gate_delay_test::close_to {measured expected tolerance} {
    if {abs($measured - $expected) <= $tolerance} {
        return ok
    }
    return "measured $measured, expected $expected"
}

if {[catch {gate_delay_test::start_all} message]} {
    set gate_delay_test::setup_error $message
}

# Known RC

# 10 Ohm and 10 pF: atan(w R C) / w = 96.99 ps at 500 MHz. A's own gates
# add about 0.2 % to the 10 pF.
test gate_delay-1.1 {10 Ohm and 10 pF in front of A read back the hand value} -body {
    lassign [gate_delay_test::device rc gate_delay_rc.spice inp da/sa] mean least greatest
    list [spice::within $mean [gate_delay_test::hand 10] 0.01] \
        [spice::within $least $mean 1e-6] [spice::within $greatest $mean 1e-6]
} -result {ok ok ok}

test gate_delay-1.2 {D on the port itself reads no delay} -body {
    gate_delay_test::device rc gate_delay_rc.spice inp dd/sb
} -result {0.000 0.000 0.000}

test gate_delay-1.3 {the input's figure is the mean over its 16 gates} -body {
    lassign [gate_delay_test::figures rc gate_delay_rc.spice] inp inn
    list [spice::within $inp [expr {[gate_delay_test::hand 10] / 2}] 0.01] \
        [gate_delay_test::close_to $inn 0 1e-6]
} -result {ok ok}

# Least and greatest, both orders

test gate_delay-2.1 {A's slow half listed first: least and greatest of A} -body {
    lassign [gate_delay_test::device a_slow gate_delay_a_slow.spice inp da/sa] mean least greatest
    list [spice::within $least [gate_delay_test::hand 5] 0.01] \
        [spice::within $greatest [gate_delay_test::hand 10] 0.01] \
        [spice::within $mean [expr {([gate_delay_test::hand 5] + [gate_delay_test::hand 10]) / 2}] 0.01]
} -result {ok ok ok}

test gate_delay-2.2 {D's slow half listed last: least and greatest of D} -body {
    lassign [gate_delay_test::device d_slow gate_delay_d_slow.spice inp dd/sb] mean least greatest
    list [spice::within $least [gate_delay_test::hand 5] 0.01] \
        [spice::within $greatest [gate_delay_test::hand 10] 0.01]
} -result {ok ok}

test gate_delay-2.3 {the device without RC reads no delay in either order} -body {
    list [gate_delay_test::device a_slow gate_delay_a_slow.spice inp dd/sb] \
        [gate_delay_test::device d_slow gate_delay_d_slow.spice inp da/sa]
} -result {{0.000 0.000 0.000} {0.000 0.000 0.000}}

test gate_delay-2.4 {both orders give one input figure} -body {
    lassign [gate_delay_test::figures a_slow gate_delay_a_slow.spice] first
    lassign [gate_delay_test::figures d_slow gate_delay_d_slow.spice] second
    spice::within $first $second 0.001
} -result ok

# Least drive of 0.5

test gate_delay-3.1 {a gate left 0.490 of the drive gives no figure} -body {
    gate_delay_test::refusal drive_past gate_delay_drive_past.spice {carries 0\.4\d\d of the drive}
} -result {1 0 1}

test gate_delay-3.2 {a gate left 0.510 of the drive still measures} -body {
    lassign [gate_delay_test::figures drive_inside gate_delay_drive_inside.spice] inp
    expr {$inp > 0}
} -result 1

# Missing or garbled input

test gate_delay-4.1 {a netlist whose input drives no gate fails} -body {
    gate_delay_test::refusal rc gate_delay_no_gates.spice {no transistor gate on net inp}
} -result {1 0 1}

test gate_delay-4.2 {a gate node that the AC run never saw fails} -body {
    gate_delay_test::refusal rc gate_delay_unknown_piece.spice {wrote no vector v\(xdut3\.inp__9\)}
} -result {1 0 1}

test gate_delay-4.3 {a netlist without the cell fails} -body {
    gate_delay_test::refusal rc quad_wrong_name.spice {no subcircuit cross_quad}
} -result {1 0 1}

test gate_delay-4.4 {a transistor line short of two nodes fails} -body {
    gate_delay_test::refusal rc gate_delay_garbled.spice {transistor line with 3 nodes}
} -result {1 0 1}

test gate_delay-4.5 {a netlist cut off before its .ends fails} -body {
    gate_delay_test::refusal rc quad_unparsed.spice {has no \.ends}
} -result {1 0 1}

test gate_delay-4.6 {a run folder without the AC file fails} -body {
    set empty [file join $gate_delay_test::work empty]
    file mkdir $empty
    gate_delay_test::refusal rc gate_delay_rc.spice {no file at .*gate_ac\.raw} $empty
} -result {1 0 1}

test gate_delay-4.7 {an AC file cut short fails} -body {
    set cut [file join $gate_delay_test::work cut]
    file mkdir $cut
    set lines [split [spice::read_text [file join $gate_delay_test::work rc gate_ac.raw]] \n]
    spice::write_text [file join $cut gate_ac.raw] [join [lrange $lines 0 end-20] \n]
    gate_delay_test::refusal rc gate_delay_rc.spice {names and .* values for} $cut
} -result {1 0 1}

spice::finish_cases ::gate_delay_test
cleanupTests
