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

    variable drain_control [join {
        .control
        {set num_threads=1}
        {set numdgt=12}
        op
        {print i(vdrainp1) i(vdrainn1)}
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
    variable drain_control
    variable work
    variable jobs
    variable duts
    variable tail

    set work [exec mktemp -d]
    set body [spice::body $bench]
    set op_body [spice::replace_control $body $op_control]
    set drain_body [spice::replace_control $body $drain_control]
    set params [spice::row_params $root pair]
    set tail [expr {[dict get $params tail_ua] * 1e-6}]

    # Search with no secant step at all, so its residual is the probe's own
    set cut_body [string map {search_steps=4 search_steps=0} $body]
    if {$cut_body eq $body} {
        error "the bench no longer sets search_steps=4"
    }

    # each run puts its case in the place of one DUT's schematic
    set runs [list \
        source_a           1 pair_source_a_10ohm.spice           $body \
        source_b           1 pair_source_b_10ohm.spice           $body \
        op_a               1 pair_source_a_10ohm.spice           $op_body \
        op_b               1 pair_source_b_10ohm.spice           $op_body \
        psource_a          3 pair_centroid_source_a_10ohm.spice  $body \
        psource_b          3 pair_centroid_source_b_10ohm.spice  $body \
        op_pa              3 pair_centroid_source_a_10ohm.spice  $op_body \
        op_pb              3 pair_centroid_source_b_10ohm.spice  $op_body \
        symmetric          0 {}                                  $body \
        wrong_name         1 pair_wrong_name.spice               $body \
        unparsed           1 pair_unparsed.spice                 $body \
        gate_off           1 pair_gate_off.spice                 $body \
        cut_short          1 pair_source_a_10ohm.spice           $cut_body \
        leak_past          1 pair_tail_leak_past.spice           $body \
        leak_inside        1 pair_tail_leak_inside.spice         $body \
        gain_past          1 pair_gain_past.spice                $body \
        gain_inside        1 pair_gain_inside.spice              $body \
        no_op              1 pair_no_op.spice                    $body \
        search_past        1 pair_search_past.spice              $body \
        search_inside      1 pair_search_inside.spice            $body \
        leak_hot_past      1 pair_tail_leak_ff_hot_past.spice    $body \
        leak_hot_inside    1 pair_tail_leak_ff_hot_inside.spice  $body \
        drains_hot_past    1 pair_tail_leak_ff_hot_past.spice    $drain_body \
        drains_hot_inside  1 pair_tail_leak_ff_hot_inside.spice  $drain_body]

    # leak cases at ff, 85 C
    set hot {process ff temp 85}
    set corners [dict create leak_hot_past $hot leak_hot_inside $hot \
        drains_hot_past $hot drains_hot_inside $hot]
    set jobs [spice::start_cases "pair bench method" $root $cases $duts $work $runs \
        $params $corners]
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

# A number of the bench that the hand search repeats
proc pair_bench::bench_number {pattern} {
    variable bench
    if {![regexp -line $pattern [spice::read_text $bench] -> value]
            || ![string is double -strict $value]} {
        error "no number in the bench matches $pattern"
    }
    return $value
}

# The numbers of a case's .param lines, as a dict
proc pair_bench::case_numbers {case} {
    variable cases
    set numbers [dict create]
    foreach line [split [spice::read_text [file join $cases $case]] \n] {
        if {![regexp {^\.param\s+(.*)$} $line -> assignments]} continue
        foreach assignment $assignments {
            if {![regexp {^(\w+)=(\S+)$} $assignment -> name value]
                    || ![string is double -strict $value]} {
                error "$case: unparsed parameter '$assignment'"
            }
            dict set numbers $name $value
        }
    }
    return $numbers
}

# The bench's search on a stand-in whose drain-current difference is
# gain*(x - root) + bend*(x - root)^2. Returns the last input x, its current
# difference f and the residual f / slope, in V.
proc pair_bench::hand_search {case} {
    variable tail
    set steps [bench_number {^\.param search_steps=(\S+)$}]
    set probe [bench_number {^\s*let probe = (\S+)$}]
    set span_floor [bench_number {^\s*let span_floor = (\S+)$}]
    set numbers [case_numbers $case]
    foreach name {gain bend root} {
        if {![dict exists $numbers $name]} {
            error "$case sets no $name"
        }
        set $name [dict get $numbers $name]
    }

    set loops [expr {$steps + 2}]
    set x 0.0
    set x_prev 0.0
    set f_prev 0.0
    set slope 0.0
    for {set step 0} {$step < $loops} {incr step} {
        set f [expr {$gain * ($x - $root) + $bend * ($x - $root) ** 2}]
        if {$step > 0 && abs($x - $x_prev) > $span_floor} {
            set slope [expr {($f - $f_prev) / ($x - $x_prev)}]
        }
        if {$step == 1 && abs($slope) < 0.1 * $tail} {
            error "$case shows no gain at slope $slope A/V"
        }
        if {$step < $loops - 1} {
            set x_prev $x
            set f_prev $f
            set x [expr {$step == 0 ? $probe : $x - $f / $slope}]
        }
    }
    return [dict create x $x f $f residual [expr {$f / $slope}]]
}

# Hand residual of a stand-in over the bench's resolution
proc pair_bench::residual_ratio {case} {
    set resolution [bench_number {^\s*let resolution = (\S+)$}]
    return [expr {abs([dict get [hand_search $case] residual]) / $resolution}]
}

# Drain currents that miss the tail, over the bench's 0.1 %
proc pair_bench::miss_ratio {name} {
    variable tail
    set result [result $name]
    set total [expr {-([spice::figure $result i(vdrainp1)] + [spice::figure $result i(vdrainn1)])}]
    return [expr {abs($total / $tail - 1.0) / 1e-3}]
}

# Process of the deck's model library and the temperatures of the analyses
proc pair_bench::conditions {name} {
    variable work
    set log [dict get [result $name] log]
    set deck [spice::read_text [file join $work $name run.sp]]
    if {![regexp -line {^\.lib \S+ (\S+)$} $deck -> process]} {
        set process none
    }
    set temperatures [lsort -unique [lmap {line temperature} \
        [regexp -all -inline {Doing analysis at TEMP = (\S+)} $log] {expr {double($temperature)}}]]
    return [list $process {*}$temperatures]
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

# Search residual

# Each stand-in's drain-current difference is gain*(x - root) +
# bend*(x - root)^2 with the numbers of its .param line, and the hand search
# repeats the bench's secant steps on it.
test pair_bench-2.10 {the past stand-in's hand residual is 1.05 to 1.2 times 0.1 uV} -body {
    set ratio [pair_bench::residual_ratio pair_search_past.spice]
    expr {$ratio >= 1.05 && $ratio <= 1.2}
} -result 1

test pair_bench-2.11 {the inside stand-in's hand residual is 0.8 to 0.95 times 0.1 uV} -body {
    set ratio [pair_bench::residual_ratio pair_search_inside.spice]
    expr {$ratio >= 0.8 && $ratio <= 0.95}
} -result 1

test pair_bench-2.12 {a search that ends just past 0.1 uV gives no figure} -body {
    pair_bench::refusal search_past {search left}
} -result {1 0 1 1}

test pair_bench-2.13 {the past stand-in is refused with the hand residual current} -body {
    if {![regexp {search left (\S+) A} [dict get [pair_bench::result search_past] log] -> left]} {
        error "no residual in the log"
    }
    spice::within $left [dict get [pair_bench::hand_search pair_search_past.spice] f] 1e-3
} -result ok

test pair_bench-2.14 {a search that ends just inside 0.1 uV prints the hand offset} -body {
    set hand [expr {abs([dict get [pair_bench::hand_search pair_search_inside.spice] x]) * 1e6}]
    spice::within [pair_bench::offset search_inside] $hand 1e-6
} -result ok

# Tail leak at ff, 85 C
#
# A resistor from tail to vss leaks in step with the tail voltage. With
# pair_tail_leak_past.spice (7 Meg) at zero input the drains missed the
# tail by these amounts:
#   tt 27 C    43.7 nA   0.109 %
#   tt -10 C   41.3 nA   0.103 %
#   tt 85 C    47.1 nA   0.118 %
#   ss -10 C   38.8 nA   0.097 %
#   ss 85 C    44.4 nA   0.111 %
#   ff -10 C   43.9 nA   0.110 %
#   ff 85 C    49.7 nA   0.124 %
# So these cases run at ff, 85 C, where the leak is largest. The harness
# loads the ff section with typical resistors and capacitors, where signoff
# takes low ones. These cases hold only transistors and an ideal resistor,
# so that does not move them.
test pair_bench-2.15 {at ff, 85 C the past case misses the tail by 1.05 to 1.2 times 0.1 %} -body {
    set ratio [pair_bench::miss_ratio drains_hot_past]
    expr {$ratio >= 1.05 && $ratio <= 1.2}
} -result 1

test pair_bench-2.16 {at ff, 85 C the inside case misses the tail by 0.8 to 0.95 times 0.1 %} -body {
    set ratio [pair_bench::miss_ratio drains_hot_inside]
    expr {$ratio >= 0.8 && $ratio <= 0.95}
} -result 1

test pair_bench-2.17 {at ff, 85 C tail current lost just past 0.1 % gives no figure} -body {
    pair_bench::refusal leak_hot_past {carries}
} -result {1 0 1 1}

test pair_bench-2.18 {at ff, 85 C tail current lost just inside 0.1 % still measures} -body {
    expr {[pair_bench::offset leak_hot_inside] < 0.01}
} -result 1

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

test pair_bench-3.6 {a run given a corner loads its process and runs at its temperature} -body {
    pair_bench::conditions leak_hot_inside
} -result {ff 85.0}

test pair_bench-3.7 {a run given no corner stays at tt, 27 C} -body {
    pair_bench::conditions leak_inside
} -result {tt 27.0}

test pair_bench-3.8 {a corner for a run that does not exist stops the start} -body {
    catch {spice::start_cases check $pair_bench::root $pair_bench::cases $pair_bench::duts \
        [file join $pair_bench::work none] {} {} {no_such_run {temp 85}}}
} -result 1

spice::finish_cases ::pair_bench
cleanupTests
