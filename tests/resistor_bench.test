# Method test of the resistor bench on schematics with a known imbalance

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval resistor_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable bench [file join $root benches primitives resistor.sp]
    variable jobs [dict create]
    variable results [dict create]
    variable strap_ohm 10.0

    variable op_control [join {
        .control
        {set num_threads=1}
        op
        {print v(higha1,lowa1) i(va1) v(highb1,lowb1) i(vb1)}
        .endc
    } \n]

    # the bench's DUTs in instance order, and the drawn units of each resistor
    variable duts {resistor_array}
    variable unit_width 1.41
    variable unit_length 6.4
    variable units 2
}

proc resistor_bench::start_all {} {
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

    # each run puts its case in the place of one DUT's schematic
    set runs [list \
        strap_a     1 resistor_strap_a_10ohm.spice $body \
        strap_b     1 resistor_strap_b_10ohm.spice $body \
        strap_a_20  1 resistor_strap_a_20ohm.spice $body \
        symmetric   0 {}                           $body \
        op          0 {}                           $op_body \
        wrong_name  1 resistor_wrong_name.spice    $body \
        unparsed    1 resistor_unparsed.spice      $body \
        no_op       1 resistor_no_op.spice         $body \
        b_open      1 resistor_b_open.spice        $body \
        a_shorted   1 resistor_a_shorted.spice     $body \
        leak_past   1 resistor_leak_past.spice     $body \
        leak_inside 1 resistor_leak_inside.spice   $body]
    set jobs [spice::start_cases "resistor bench method" $root $cases $duts $work $runs \
        [spice::row_params $root resistor]]
}

proc resistor_bench::result {name} {
    return [spice::cached ::resistor_bench $name]
}

# Ratio error of one DUT, from a run that printed one for every DUT
proc resistor_bench::error_pct {name {dut 1}} {
    variable duts
    return [lindex [spice::figures [result $name] ratio_error_pct [llength $duts]] [expr {$dut - 1}]]
}

# The first number that pattern captures in text, else an error naming it
proc resistor_bench::model_number {text pattern what} {
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        error "no $what in the kit's res_xhigh_po model"
    }
    return $value
}

# A kit switch at tt, where corner_factor is 1, so its base plus its step
proc resistor_bench::tt_switch {text name} {
    set base [string map [list NAME $name] {NAME\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*}]
    set step [string map [list NAME $name] {NAME\s*=\s*\{[^*]*\*([-+0-9.eE]+)\}}]
    return [expr {[model_number $text $base $name] + [model_number $text $step "$name step"]}]
}

# Nominal resistance of one resistor at tt from the kit's model card, in Ohm.
# We take these from libs.tech/combined/continuous:
#   parameters_res_nom.spice  sw_sky130_fd_pr__res_xhigh_po_rs = 2000.0 (Ohm/sq)
#                             sw_poly_head_res = 1.0
#   parameters_fet_tt.spice   sw_polycd = 0.0
#   models_resistors.spice    weff = w-0.056+2*sw_polycd, leff = l-0.0592,
#                             rbody0 = rs*leff/weff,
#                             rhead0 = 188.2/(weff+1.41) at each end
# The narrow-width terms vanish above w = 0.69. We leave out the temperature
# and voltage coefficients, which move a unit by under 1 % at 27 C and 50 mV.
proc resistor_bench::hand_resistance {} {
    global env
    variable unit_width
    variable unit_length
    variable units

    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    set models [spice::read_text [file join $folder models_resistors.spice]]
    set sheet [spice::read_text [file join $folder parameters_res_nom.spice]]
    set process [spice::read_text [file join $folder parameters_fet_tt.spice]]

    if {![regexp {\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends\s+sky130_fd_pr__res_xhigh_po\s} $models card]} {
        error "no res_xhigh_po subcircuit in the kit"
    }
    if {![regexp {rbody0\s*=\s*\{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-} $card]} {
        error "the kit's res_xhigh_po body is no longer rs*leff/weff"
    }

    set rs [tt_switch $sheet sw_sky130_fd_pr__res_xhigh_po_rs]
    set head_factor [tt_switch $sheet sw_poly_head_res]
    set polycd [tt_switch $process sw_polycd]
    set width_offset [model_number $card {weff\s*=\s*\{w-([0-9.eE]+)\+2\*sw_polycd\}} "width offset"]
    set length_offset [model_number $card {leff\s*=\s*\{l-([0-9.eE]+)\}} "length offset"]
    set head_ohm_um [model_number $card {rhead0\s*=\s*\{([0-9.eE]+)/} "end resistance"]
    set head_width [model_number $card {rhead0\s*=\s*\{[^\}]*\+([0-9.eE]+)\)\}} "end width"]

    set weff [expr {$unit_width - $width_offset + 2 * $polycd}]
    set leff [expr {$unit_length - $length_offset}]
    set head [expr {$head_ohm_um / ($weff + $head_width) * $head_factor}]
    return [expr {($rs * $leff / $weff + 2 * $head) / $units}]
}

# The planted strap over the other resistor's hand value, in percent
proc resistor_bench::hand_error {} {
    variable strap_ohm
    return [expr {100.0 * $strap_ohm / [hand_resistance]}]
}

# Resistance of A or B in the operating-point run, as voltage over current
proc resistor_bench::simulated_resistance {side} {
    set result [result op]
    return [expr {[spice::figure $result "v(high${side}1,low${side}1)"] \
        / [spice::figure $result "i(v${side}1)"]}]
}

# Exit status, figures printed, harness verdict and the deck's own reason
proc resistor_bench::refusal {name reason} {
    set result [result $name]
    set log [dict get $result log]
    return [list \
        [expr {[dict get $result status] != 0}] \
        [llength [spice::values $log ratio_error_pct]] \
        [catch {spice::figures $result ratio_error_pct 1}] \
        [regexp -nocase $reason $log]]
}

if {[catch {resistor_bench::start_all} message]} {
    set resistor_bench::setup_error $message
}

# Known imbalance

test resistor_bench-1.1 {the hand resistance matches the schematic's operating point} -body {
    set hand [resistor_bench::hand_resistance]
    list [spice::within [resistor_bench::simulated_resistance a] $hand 0.05] \
        [spice::within [resistor_bench::simulated_resistance b] $hand 0.05]
} -result {ok ok}

test resistor_bench-1.2 {10 Ohm in series with A comes back as the hand value} -body {
    spice::within [resistor_bench::error_pct strap_a] [resistor_bench::hand_error] 0.10
} -result ok

test resistor_bench-1.3 {10 Ohm in series with B comes back as the hand value} -body {
    spice::within [resistor_bench::error_pct strap_b] [resistor_bench::hand_error] 0.10
} -result ok

test resistor_bench-1.4 {both orders print the same positive magnitude} -body {
    spice::within [resistor_bench::error_pct strap_b] [resistor_bench::error_pct strap_a] 0.01
} -result ok

test resistor_bench-1.5 {the cell's own schematic prints under 0.001 %} -body {
    expr {[resistor_bench::error_pct symmetric] < 1e-3}
} -result 1

test resistor_bench-1.6 {a 20 Ohm strap prints twice the figure of a 10 Ohm one} -body {
    spice::within [resistor_bench::error_pct strap_a_20] \
        [expr {2.0 * [resistor_bench::error_pct strap_a]}] 0.01
} -result ok

# Broken DUT

test resistor_bench-2.1 {a DUT under another subcircuit name gives no figure} -body {
    resistor_bench::refusal wrong_name {unknown subckt}
} -result {1 0 1 1}

test resistor_bench-2.2 {a schematic that does not parse gives no figure} -body {
    resistor_bench::refusal unparsed {\.subckt \.\.\. \.ends}
} -result {1 0 1 1}

test resistor_bench-2.3 {a cell with no operating point gives no figure} -body {
    resistor_bench::refusal no_op {resistors have no operating point}
} -result {1 0 1 1}

test resistor_bench-2.4 {a resistor left open gives no figure} -body {
    resistor_bench::refusal b_open {resistor B of cell 1 carries}
} -result {1 0 1 1}

test resistor_bench-2.5 {a resistor that reads no voltage gives no figure} -body {
    resistor_bench::refusal a_shorted {cell 1 reads}
} -result {1 0 1 1}

test resistor_bench-2.6 {current lost just past 0.1 % gives no figure} -body {
    resistor_bench::refusal leak_past {resistor A of cell 1 carries}
} -result {1 0 1 1}

test resistor_bench-2.7 {current lost just inside 0.1 % still measures} -body {
    expr {[resistor_bench::error_pct leak_inside] < 1e-3}
} -result 1

spice::finish_cases ::resistor_bench
cleanupTests
