# Method test of the cross-quad offset bench on schematics with a known imbalance

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval quad_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable bench [file join $root benches primitives quad.sp]
    variable jobs [dict create]
    variable results [dict create]
    variable source_ohm 10.0

    # Pair a is measured in the bench's first instance and pair b in its
    # second, so each device is read where its own pair is measured.
    variable device_paths {
        a @m.xdut1.xa.msky130_fd_pr__nfet_01v8_lvt
        b @m.xdut1.xb.msky130_fd_pr__nfet_01v8_lvt
        c @m.xdut2.xc.msky130_fd_pr__nfet_01v8_lvt
        d @m.xdut2.xd.msky130_fd_pr__nfet_01v8_lvt
    }

    variable op_control [join {
        .control
        {set num_threads=1}
        op
        {print @m.xdut1.xa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut1.xa.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut1.xa.msky130_fd_pr__nfet_01v8_lvt[gmbs]}
        {print @m.xdut1.xb.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut1.xb.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut1.xb.msky130_fd_pr__nfet_01v8_lvt[gmbs]}
        {print @m.xdut2.xc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut2.xc.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut2.xc.msky130_fd_pr__nfet_01v8_lvt[gmbs]}
        {print @m.xdut2.xd.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut2.xd.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut2.xd.msky130_fd_pr__nfet_01v8_lvt[gmbs]}
        .endc
    } \n]

    # The bench's two instances are of one cell, so its schematic goes in
    # once and a case takes the place of it in both.
    variable cells {cross_quad}
    variable pairs 2
}

proc quad_bench::start_all {} {
    variable root
    variable cases
    variable bench
    variable op_control
    variable work
    variable jobs
    variable cells

    set work [exec mktemp -d]
    set body [spice::body $bench]
    set op_body [spice::replace_control $body $op_control]

    # Search with no secant step at all, so its residual is the probe's own
    set cut_body [string map {search_steps=4 search_steps=0} $body]
    if {$cut_body eq $body} {
        error "the bench no longer sets search_steps=4"
    }

    # each run but the symmetric one puts its case in the place of the cell
    set runs [list \
        source_a    1 quad_source_a_10ohm.spice   $body \
        source_b    1 quad_source_b_10ohm.spice   $body \
        source_c    1 quad_source_c_10ohm.spice   $body \
        source_d    1 quad_source_d_10ohm.spice   $body \
        op_a        1 quad_source_a_10ohm.spice   $op_body \
        op_b        1 quad_source_b_10ohm.spice   $op_body \
        op_c        1 quad_source_c_10ohm.spice   $op_body \
        op_d        1 quad_source_d_10ohm.spice   $op_body \
        symmetric   0 {}                          $body \
        wrong_name  1 quad_wrong_name.spice       $body \
        unparsed    1 quad_unparsed.spice         $body \
        gate_off    1 quad_gate_off.spice         $body \
        cut_short   1 quad_source_a_10ohm.spice   $cut_body \
        leak_past   1 quad_tail_leak_past.spice   $body \
        leak_inside 1 quad_tail_leak_inside.spice $body \
        leak_b_past 1 quad_tail_b_leak_past.spice $body \
        gain_past   1 quad_gain_past.spice        $body \
        gain_inside 1 quad_gain_inside.spice      $body \
        no_op       1 quad_no_op.spice            $body]
    set jobs [spice::start_cases "quad bench method" $root $cases $cells $work $runs \
        [spice::row_params $root quad]]
}

proc quad_bench::result {name} {
    return [spice::cached ::quad_bench $name]
}

# Offset of one pair (1 is a, 2 is b), from a run that printed both
proc quad_bench::offset {name pair} {
    variable pairs
    return [lindex [spice::figures [result $name] offset_uv $pairs] [expr {$pair - 1}]]
}

# Drain current times the source resistance times (1 + gmb/gm), in uV
proc quad_bench::hand_offset {run side} {
    variable source_ohm
    variable device_paths
    set result [result $run]
    set device [dict get $device_paths $side]
    foreach quantity {id gm gmbs} {
        set value($quantity) [spice::figure $result "$device\[$quantity\]"]
    }
    return [expr {abs($value(id)) * $source_ohm * (1.0 + $value(gmbs) / $value(gm)) * 1e6}]
}

# Exit status, figures printed, harness verdict and the deck's own reason
proc quad_bench::refusal {name reason} {
    variable pairs
    set result [result $name]
    set log [dict get $result log]
    return [list \
        [expr {[dict get $result status] != 0}] \
        [llength [spice::values $log offset_uv]] \
        [catch {spice::figures $result offset_uv $pairs}] \
        [regexp -nocase $reason $log]]
}

if {[catch {quad_bench::start_all} message]} {
    set quad_bench::setup_error $message
}

# Known imbalance

test quad_bench-1.1 {10 Ohm in A's source comes back as the hand value} -body {
    spice::within [quad_bench::offset source_a 1] [quad_bench::hand_offset op_a a] 0.10
} -result ok

test quad_bench-1.2 {10 Ohm in B's source comes back as the hand value} -body {
    spice::within [quad_bench::offset source_b 1] [quad_bench::hand_offset op_b b] 0.10
} -result ok

test quad_bench-1.3 {10 Ohm in C's source comes back as the hand value} -body {
    spice::within [quad_bench::offset source_c 2] [quad_bench::hand_offset op_c c] 0.10
} -result ok

test quad_bench-1.4 {10 Ohm in D's source comes back as the hand value} -body {
    spice::within [quad_bench::offset source_d 2] [quad_bench::hand_offset op_d d] 0.10
} -result ok

test quad_bench-1.5 {pair a: both orders print the same positive magnitude} -body {
    spice::within [quad_bench::offset source_b 1] [quad_bench::offset source_a 1] 0.01
} -result ok

test quad_bench-1.6 {pair b: both orders print the same positive magnitude} -body {
    spice::within [quad_bench::offset source_d 2] [quad_bench::offset source_c 2] 0.01
} -result ok

test quad_bench-1.7 {pair a: the symmetric schematic prints far under 1 uV} -body {
    expr {[quad_bench::offset symmetric 1] < 0.01}
} -result 1

test quad_bench-1.8 {pair b: the symmetric schematic prints far under 1 uV} -body {
    expr {[quad_bench::offset symmetric 2] < 0.01}
} -result 1

# Figure order

test quad_bench-2.1 {the bench prints exactly two figures} -body {
    llength [spice::values [dict get [quad_bench::result symmetric] log] offset_uv]
} -result 2

test quad_bench-2.2 {10 Ohm in A's source leaves pair b's figure alone} -body {
    expr {[quad_bench::offset source_a 2] < 0.01}
} -result 1

test quad_bench-2.3 {10 Ohm in B's source leaves pair b's figure alone} -body {
    expr {[quad_bench::offset source_b 2] < 0.01}
} -result 1

test quad_bench-2.4 {10 Ohm in C's source leaves pair a's figure alone} -body {
    expr {[quad_bench::offset source_c 1] < 0.01}
} -result 1

test quad_bench-2.5 {10 Ohm in D's source leaves pair a's figure alone} -body {
    expr {[quad_bench::offset source_d 1] < 0.01}
} -result 1

# Broken DUT or search

test quad_bench-3.1 {a DUT under another subcircuit name gives no figure} -body {
    quad_bench::refusal wrong_name {unknown subckt}
} -result {1 0 1 1}

test quad_bench-3.2 {a schematic that does not parse gives no figure} -body {
    quad_bench::refusal unparsed {\.subckt \.\.\. \.ends}
} -result {1 0 1 1}

test quad_bench-3.3 {a pair with no balancing input gives no figure} -body {
    quad_bench::refusal gate_off {pair 1 shows no gain}
} -result {1 0 1 1}

test quad_bench-3.4 {a search stopped before converging gives no figure} -body {
    quad_bench::refusal cut_short {pair 1 search left}
} -result {1 0 1 1}

test quad_bench-3.5 {tail current lost just past 0.1 % gives no figure} -body {
    quad_bench::refusal leak_past {pair 1 carries}
} -result {1 0 1 1}

test quad_bench-3.6 {tail current lost just inside 0.1 % still measures} -body {
    expr {[quad_bench::offset leak_inside 1] < 0.01}
} -result 1

# Pair a's figure is printed before pair b is measured, so the run keeps
# that one figure and the harness must still refuse it.
test quad_bench-3.7 {pair b's tail lost just past 0.1 % fails the run} -body {
    quad_bench::refusal leak_b_past {pair 2 carries}
} -result {1 1 1 1}

# The pair's own slope is about 383 uA/V at tt, and the bench wants at least
# 0.1 times the 40 uA tail a volt, so 0.99 % of the input is 5 % under that
# and 1.11 % is 6 % over it.
test quad_bench-3.8 {a slope just under 4 uA/V gives no figure} -body {
    quad_bench::refusal gain_past {pair 1 shows no gain}
} -result {1 0 1 1}

test quad_bench-3.9 {a slope just over 4 uA/V still measures} -body {
    expr {[quad_bench::offset gain_inside 1] < 0.01}
} -result 1

test quad_bench-3.10 {a cell with no operating point gives no figure} -body {
    quad_bench::refusal no_op {pair 1 has no operating point}
} -result {1 0 1 1}

# Harness

test quad_bench-4.1 {one figure where two are expected fails} -body {
    catch {spice::figures {status 0 log "offset_uv = 1.0"} offset_uv 2}
} -result 1

test quad_bench-4.2 {three figures where two are expected fail} -body {
    catch {spice::figures {status 0 log "offset_uv = 1.0\noffset_uv = 2.0\noffset_uv = 3.0"} offset_uv 2}
} -result 1

test quad_bench-4.3 {two clean figures are read in order} -body {
    spice::figures {status 0 log "offset_uv = 2.9e+02\noffset_uv = 1.0e-08"} offset_uv 2
} -result {2.9e+02 1.0e-08}

spice::finish_cases ::quad_bench
cleanupTests
