# Method test of the mirror bench on schematics with a known imbalance

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval mirror_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable bench [file join $root benches primitives mirror.sp]
    variable jobs [dict create]
    variable results [dict create]
    variable source_ohm 10.0

    # the bench's DUTs in instance order, the device type and drawn ratio of each
    variable duts {mirror_simple mirror_cascode}
    variable devices {nfet_01v8 pfet_01v8}
    variable ratios {2 1}
}

proc mirror_bench::op_control {} {
    variable devices
    set lines {.control {set num_threads=1} op}
    foreach device $devices dut {1 2} {
        foreach side {r o} {
            set name @m.xdut$dut.x$side.msky130_fd_pr__$device
            lappend lines "print $name\[id\] $name\[gm\] $name\[gmbs\] $name\[gds\]"
        }
    }
    lappend lines .endc
    return [join $lines \n]
}

proc mirror_bench::start_all {} {
    variable root
    variable cases
    variable bench
    variable work
    variable jobs
    variable duts

    set work [exec mktemp -d]
    set body [spice::body $bench]
    set op_body [spice::replace_control $body [op_control]]

    # each run puts its case in the place of one DUT's schematic
    set runs [list \
        source_o    1 mirror_source_o_10ohm.spice         $body \
        source_r    1 mirror_source_r_10ohm.spice         $body \
        op_o        1 mirror_source_o_10ohm.spice         $op_body \
        op_r        1 mirror_source_r_10ohm.spice         $op_body \
        csource_o   2 mirror_cascode_source_o_10ohm.spice $body \
        csource_r   2 mirror_cascode_source_r_10ohm.spice $body \
        op_co       2 mirror_cascode_source_o_10ohm.spice $op_body \
        op_cr       2 mirror_cascode_source_r_10ohm.spice $op_body \
        symmetric   0 {}                                  $body \
        wrong_name  1 mirror_wrong_name.spice             $body \
        unparsed    1 mirror_unparsed.spice               $body \
        open        1 mirror_output_open.spice            $body \
        no_op       1 mirror_no_op.spice                  $body]
    set jobs [spice::start_cases "mirror bench method" $root $cases $duts $work $runs \
        [spice::row_params $root mirror]]
}

proc mirror_bench::result {name} {
    return [spice::cached ::mirror_bench $name]
}

# Ratio error of one DUT, from a run that printed one for every DUT
proc mirror_bench::error_pct {name dut} {
    variable duts
    return [lindex [spice::figures [result $name] ratio_error_pct [llength $duts]] [expr {$dut - 1}]]
}

proc mirror_bench::small_signal {run dut side} {
    variable devices
    set result [result $run]
    set device @m.xdut$dut.x$side.msky130_fd_pr__[lindex $devices [expr {$dut - 1}]]
    set values {}
    foreach quantity {id gm gmbs gds} {
        dict set values $quantity [spice::figure $result "$device\[$quantity\]"]
    }
    return $values
}

# Hand values in percent, body effect included. With Rs under O, O loses
# (gm + gmbs + gds) Rs of its current. With Rs under R, the gate rises by
# Id_R Rs (gm + gmbs + gds) / (gm + gds) of R, and O, its drain held at the
# gate, gains (gm + gds) / Id of O times that.
proc mirror_bench::hand_error {run dut side} {
    variable source_ohm
    set r [small_signal $run $dut r]
    set o [small_signal $run $dut o]
    if {$side eq "o"} {
        set g [expr {[dict get $o gm] + [dict get $o gmbs] + [dict get $o gds]}]
        return [expr {100.0 * $g * $source_ohm / (1.0 + $g * $source_ohm)}]
    }
    set rise [expr {abs([dict get $r id]) * $source_ohm \
        * ([dict get $r gm] + [dict get $r gmbs] + [dict get $r gds]) \
        / ([dict get $r gm] + [dict get $r gds])}]
    return [expr {100.0 * ([dict get $o gm] + [dict get $o gds]) / abs([dict get $o id]) * $rise}]
}

# Exit status, figures printed, harness verdict and the deck's own reason
proc mirror_bench::refusal {name reason} {
    set result [result $name]
    set log [dict get $result log]
    return [list \
        [expr {[dict get $result status] != 0}] \
        [llength [spice::values $log ratio_error_pct]] \
        [catch {spice::figures $result ratio_error_pct 2}] \
        [regexp -nocase $reason $log]]
}

if {[catch {mirror_bench::start_all} message]} {
    set mirror_bench::setup_error $message
}

# Known imbalance

test mirror_bench-1.1 {simple mirror: 10 Ohm under O comes back as the hand value} -body {
    spice::within [mirror_bench::error_pct source_o 1] [mirror_bench::hand_error op_o 1 o] 0.10
} -result ok

test mirror_bench-1.2 {simple mirror: 10 Ohm under R comes back as the hand value} -body {
    spice::within [mirror_bench::error_pct source_r 1] [mirror_bench::hand_error op_r 1 r] 0.10
} -result ok

test mirror_bench-1.3 {cascode mirror: 10 Ohm under O comes back as the hand value} -body {
    spice::within [mirror_bench::error_pct csource_o 2] [mirror_bench::hand_error op_co 2 o] 0.10
} -result ok

test mirror_bench-1.4 {cascode mirror: 10 Ohm under R comes back as the hand value} -body {
    spice::within [mirror_bench::error_pct csource_r 2] [mirror_bench::hand_error op_cr 2 r] 0.10
} -result ok

# The two sides move the output in opposite directions. The simple mirror's
# O carries twice R's current, so its error is about twice as large.
test mirror_bench-1.5 {both sides print a positive magnitude, O's about twice R's} -body {
    set ratio [expr {[mirror_bench::error_pct source_o 1] / [mirror_bench::error_pct source_r 1]}]
    expr {$ratio > 1.7 && $ratio < 2.3}
} -result 1

test mirror_bench-1.6 {cascode mirror: both sides print about the same magnitude} -body {
    spice::within [mirror_bench::error_pct csource_o 2] [mirror_bench::error_pct csource_r 2] 0.10
} -result ok

test mirror_bench-1.7 {the symmetric schematics print far under 0.001 %} -body {
    list [expr {[mirror_bench::error_pct symmetric 1] < 1e-3}] \
        [expr {[mirror_bench::error_pct symmetric 2] < 1e-3}]
} -result {1 1}

# Broken DUT

test mirror_bench-2.1 {a DUT under another subcircuit name gives no figure} -body {
    mirror_bench::refusal wrong_name {unknown subckt}
} -result {1 0 1 1}

test mirror_bench-2.2 {a schematic that does not parse gives no figure} -body {
    mirror_bench::refusal unparsed {\.subckt \.\.\. \.ends}
} -result {1 0 1 1}

test mirror_bench-2.3 {an output that carries no current reads 100 %} -body {
    format %.3f [mirror_bench::error_pct open 1]
} -result 100.000

test mirror_bench-2.4 {a cell with no operating point gives no figure} -body {
    mirror_bench::refusal no_op {mirrors have no operating point}
} -result {1 0 1 1}

# Harness: the figure's name holds the word error, which a log line must
# not be taken for

test mirror_bench-3.1 {a figure named ratio_error_pct is read} -body {
    spice::figure {status 0 log "ratio_error_pct = 1.708972e-01"} ratio_error_pct
} -result 1.708972e-01

test mirror_bench-3.2 {an error line still voids the figure} -body {
    catch {spice::figure {status 0 log "Error: x\nratio_error_pct = 0.1"} ratio_error_pct}
} -result 1

test mirror_bench-3.3 {a line of errors still voids the figure} -body {
    catch {spice::figure {status 0 log "2 errors found\nratio_error_pct = 0.1"} ratio_error_pct}
} -result 1

spice::finish_cases ::mirror_bench
cleanupTests
