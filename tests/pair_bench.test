# Method test of the pair offset bench on schematics with a known imbalance

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval pair_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable bench [file join $root benches primitives pair.sp]
    variable jobs [dict create]
    variable results [dict create]
    variable source_ohm 10.0

    variable op_control [join {
        .control
        {set num_threads=1}
        op
        {print @m.xdut1.xa.msky130_fd_pr__nfet_01v8[id] @m.xdut1.xa.msky130_fd_pr__nfet_01v8[gm] @m.xdut1.xa.msky130_fd_pr__nfet_01v8[gmbs]}
        {print @m.xdut1.xb.msky130_fd_pr__nfet_01v8[id] @m.xdut1.xb.msky130_fd_pr__nfet_01v8[gm] @m.xdut1.xb.msky130_fd_pr__nfet_01v8[gmbs]}
        {print @m.xdut3.xa.msky130_fd_pr__pfet_01v8[id] @m.xdut3.xa.msky130_fd_pr__pfet_01v8[gm] @m.xdut3.xa.msky130_fd_pr__pfet_01v8[gmbs]}
        {print @m.xdut3.xb.msky130_fd_pr__pfet_01v8[id] @m.xdut3.xb.msky130_fd_pr__pfet_01v8[gm] @m.xdut3.xb.msky130_fd_pr__pfet_01v8[gmbs]}
        .endc
    } \n]

    # the bench's DUTs in instance order, and the device type of each
    variable duts {diff_pair_interdigitated diff_pair_single_finger diff_pair_centroid
        diff_pair_minimum diff_pair_long}
    variable devices {nfet_01v8 nfet_01v8 pfet_01v8 nfet_01v8_lvt nfet_01v8}
}

proc pair_bench::start_all {} {
    variable root
    variable cases
    variable bench
    variable op_control
    variable work
    variable jobs
    variable duts

    set work [exec mktemp -d]
    set body [spice::body $bench]
    set op_body [spice::replace_control $body $op_control]

    # Search with no secant step at all, so its residual is the probe's own
    set cut_body [string map {search_steps=4 search_steps=0} $body]
    if {$cut_body eq $body} {
        error "the bench no longer sets search_steps=4"
    }

    # each run puts its case in the place of one DUT's schematic
    set runs [list \
        source_a    1 pair_source_a_10ohm.spice         $body \
        source_b    1 pair_source_b_10ohm.spice         $body \
        op_a        1 pair_source_a_10ohm.spice         $op_body \
        op_b        1 pair_source_b_10ohm.spice         $op_body \
        psource_a   3 pair_centroid_source_a_10ohm.spice $body \
        psource_b   3 pair_centroid_source_b_10ohm.spice $body \
        op_pa       3 pair_centroid_source_a_10ohm.spice $op_body \
        op_pb       3 pair_centroid_source_b_10ohm.spice $op_body \
        symmetric   0 {}                                $body \
        wrong_name  1 pair_wrong_name.spice             $body \
        unparsed    1 pair_unparsed.spice               $body \
        gate_off    1 pair_gate_off.spice               $body \
        cut_short   1 pair_source_a_10ohm.spice         $cut_body \
        leak_past   1 pair_tail_leak_past.spice         $body \
        leak_inside 1 pair_tail_leak_inside.spice       $body \
        gain_past   1 pair_gain_past.spice              $body \
        gain_inside 1 pair_gain_inside.spice            $body \
        no_op       1 pair_no_op.spice                  $body]
    set jobs [spice::start_cases "pair bench method" $root $cases $duts $work $runs \
        [spice::row_params $root pair]]
}

proc pair_bench::result {name} {
    return [spice::cached ::pair_bench $name]
}

# Offset of one DUT, from a run that printed one for every DUT
proc pair_bench::offset {name {dut 1}} {
    variable duts
    return [lindex [spice::figures [result $name] offset_uv [llength $duts]] [expr {$dut - 1}]]
}

# Drain current times the source resistance times (1 + gmb/gm), in uV
proc pair_bench::hand_offset {run side {dut 1}} {
    variable source_ohm
    variable devices
    set result [result $run]
    set device @m.xdut$dut.x$side.msky130_fd_pr__[lindex $devices [expr {$dut - 1}]]
    foreach quantity {id gm gmbs} {
        set value($quantity) [spice::figure $result "$device\[$quantity\]"]
    }
    return [expr {abs($value(id)) * $source_ohm * (1.0 + $value(gmbs) / $value(gm)) * 1e6}]
}

# Exit status, figures printed, harness verdict and the deck's own reason
proc pair_bench::refusal {name reason} {
    set result [result $name]
    set log [dict get $result log]
    return [list \
        [expr {[dict get $result status] != 0}] \
        [llength [spice::values $log offset_uv]] \
        [catch {spice::figures $result offset_uv [llength $::pair_bench::duts]}] \
        [regexp -nocase $reason $log]]
}

if {[catch {pair_bench::start_all} message]} {
    set pair_bench::setup_error $message
}

# Known imbalance

test pair_bench-1.1 {10 Ohm in A's source comes back as the hand value} -body {
    spice::within [pair_bench::offset source_a] [pair_bench::hand_offset op_a a] 0.10
} -result ok

test pair_bench-1.2 {10 Ohm in B's source comes back as the hand value} -body {
    spice::within [pair_bench::offset source_b] [pair_bench::hand_offset op_b b] 0.10
} -result ok

test pair_bench-1.3 {both orders print the same positive magnitude} -body {
    spice::within [pair_bench::offset source_b] [pair_bench::offset source_a] 0.01
} -result ok

test pair_bench-1.4 {the symmetric schematic prints far under 1 uV} -body {
    expr {[pair_bench::offset symmetric] < 0.01}
} -result 1

test pair_bench-1.5 {pfet pair: 10 Ohm in A's source comes back as the hand value} -body {
    spice::within [pair_bench::offset psource_a 3] [pair_bench::hand_offset op_pa a 3] 0.10
} -result ok

test pair_bench-1.6 {pfet pair: 10 Ohm in B's source comes back as the hand value} -body {
    spice::within [pair_bench::offset psource_b 3] [pair_bench::hand_offset op_pb b 3] 0.10
} -result ok

test pair_bench-1.7 {pfet pair: the symmetric schematic prints far under 1 uV} -body {
    expr {[pair_bench::offset symmetric 3] < 0.01}
} -result 1

# The one-finger pair's dummies leak from outp only, about 0.01 uV at 27 C.
test pair_bench-1.8 {one-finger pair: the schematic prints under 0.1 uV} -body {
    expr {[pair_bench::offset symmetric 2] < 0.1}
} -result 1

# Broken DUT or search

test pair_bench-2.1 {a DUT under another subcircuit name gives no figure} -body {
    pair_bench::refusal wrong_name {unknown subckt}
} -result {1 0 1 1}

test pair_bench-2.2 {a schematic that does not parse gives no figure} -body {
    pair_bench::refusal unparsed {\.subckt \.\.\. \.ends}
} -result {1 0 1 1}

test pair_bench-2.3 {a pair with no balancing input gives no figure} -body {
    pair_bench::refusal gate_off {no gain}
} -result {1 0 1 1}

test pair_bench-2.4 {a search stopped before converging gives no figure} -body {
    pair_bench::refusal cut_short {search left}
} -result {1 0 1 1}

test pair_bench-2.5 {tail current lost just past 0.1 % gives no figure} -body {
    pair_bench::refusal leak_past {carries}
} -result {1 0 1 1}

test pair_bench-2.6 {tail current lost just inside 0.1 % still measures} -body {
    expr {[pair_bench::offset leak_inside] < 0.01}
} -result 1

# The pair's own slope is about 315 uA/V at tt, and the bench wants at least
# 0.1 times the 40 uA tail a volt, so 1.20 % of the input is 5 % under that
# and 1.35 % is 6 % over it.
test pair_bench-2.7 {a slope just under 4 uA/V gives no figure} -body {
    pair_bench::refusal gain_past {no gain}
} -result {1 0 1 1}

test pair_bench-2.8 {a slope just over 4 uA/V still measures} -body {
    expr {[pair_bench::offset gain_inside] < 0.01}
} -result 1

test pair_bench-2.9 {a cell with no operating point gives no figure} -body {
    pair_bench::refusal no_op {pair 1 has no operating point}
} -result {1 0 1 1}

# Harness

test pair_bench-3.1 {an error line voids a printed figure} -body {
    catch {spice::figure {status 0 log "Error: x\noffset_uv = 1.0"} offset_uv}
} -result 1

test pair_bench-3.2 {a failed exit voids a printed figure} -body {
    catch {spice::figure {status 1 log "offset_uv = 1.0"} offset_uv}
} -result 1

test pair_bench-3.3 {two figures where one is expected fail} -body {
    catch {spice::figure {status 0 log "offset_uv = 1.0\noffset_uv = 2.0"} offset_uv}
} -result 1

test pair_bench-3.4 {a figure that is not a number fails} -body {
    catch {spice::figure {status 0 log "offset_uv = nan"} offset_uv}
} -result 1

test pair_bench-3.5 {a clean figure is read} -body {
    spice::figure {status 0 log "offset_uv = 2.400074e+02"} offset_uv
} -result 2.400074e+02

spice::finish_cases ::pair_bench
cleanupTests
