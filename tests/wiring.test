# Wiring capacitance reader on small netlists of known capacitors

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tool [file join $root tools wiring.tcl]
source $tool

proc case {name} {
    return [file join $::cases $name]
}

proc fF {value} {
    return [format %.4f $value]
}

# Runs the tool as a command. Returns the exit code and what it printed.
proc run_tool {args} {
    set status [catch {exec tclsh $::tool {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Nets split into pieces
test wiring-pieces-total {every piece counts towards its net} -body {
    set netlist [wiring::read [case wiring_pieces.spice]]
    lmap net {inp inn sa vss} {fF [wiring::total $netlist $net]}
} -result {7.7500 3.5000 0.7500 4.5000}

test wiring-pieces-self {a capacitor between two pieces of one net adds nothing} -body {
    set netlist [wiring::read [case wiring_pieces.spice]]
    fF [wiring::total $netlist inp]
} -result 7.7500

test wiring-pieces-between {two nets in both orders, capacitors named either way round} -body {
    set netlist [wiring::read [case wiring_pieces.spice]]
    list [fF [wiring::between $netlist inp inn]] [fF [wiring::between $netlist inn inp]]
} -result {3.5000 3.5000}

test wiring-pieces-port-only {a port with no capacitor is found and carries nothing} -body {
    set netlist [wiring::read [case wiring_pieces.spice]]
    fF [wiring::total $netlist da]
} -result 0.0000

test wiring-pieces-no-model {the model of an instance is not a net} -body {
    set netlist [wiring::read [case wiring_pieces.spice]]
    lsort [dict get $netlist nets]
} -result {da inn inp sa vss}

# Plain nets
test wiring-plain-total {plain nets, scale suffixes and upper case exponents} -body {
    set netlist [wiring::read [case wiring_plain.spice]]
    lmap net {a b c 0 idle} {fF [wiring::total $netlist $net]}
} -result {5.2500 5.0000 1.7500 1.5000 0.0000}

test wiring-plain-between {unequal capacitors and both orders} -body {
    set netlist [wiring::read [case wiring_plain.spice]]
    list [fF [wiring::between $netlist a b]] [fF [wiring::between $netlist b a]] \
        [fF [wiring::between $netlist a c]] [fF [wiring::between $netlist c a]]
} -result {5.0000 5.0000 0.2500 0.2500}

test wiring-plain-between-none {two found nets without a capacitor between them} -body {
    set netlist [wiring::read [case wiring_plain.spice]]
    fF [wiring::between $netlist b c]
} -result 0.0000

# Refused input
test wiring-missing-net {a net the netlist does not hold} -body {
    wiring::total [wiring::read [case wiring_plain.spice]] d
} -returnCodes error -result "wiring: no net d in [case wiring_plain.spice]"

test wiring-missing-net-between {a pair with one net the netlist does not hold, in both orders} -body {
    set netlist [wiring::read [case wiring_plain.spice]]
    list [catch {wiring::between $netlist a d}] [catch {wiring::between $netlist d a}]
} -result {1 1}

test wiring-same-net {a net paired with itself} -body {
    wiring::between [wiring::read [case wiring_plain.spice]] a a
} -returnCodes error -match glob -result {wiring: the capacitance between a and itself*}

test wiring-no-value {a capacitor line without its value} -body {
    wiring::read [case wiring_no_value.spice]
} -returnCodes error -match glob -result {wiring: *wiring_no_value.spice:4 is a capacitor line that could not be parsed*}

test wiring-bad-value {a capacitor value cut short} -body {
    wiring::read [case wiring_bad_value.spice]
} -returnCodes error -match glob -result {wiring: *wiring_bad_value.spice:4 has capacitor C2 with value '3.1e-', which is not a number}

test wiring-no-caps {a netlist extracted without parasitics} -body {
    wiring::read [case wiring_no_caps.spice]
} -returnCodes error -match glob -result {wiring: *holds no capacitor*}

test wiring-not-netlist {a file that holds no subcircuit} -body {
    wiring::read [case garbled_brace.tcl]
} -returnCodes error -match glob -result {wiring: *holds 0 subcircuits, not one}

test wiring-missing-file {a netlist that does not exist} -body {
    wiring::read [case wiring_no_such.spice]
} -returnCodes error -result "wiring: no netlist at [case wiring_no_such.spice]"

# Command line
test wiring-command-total {one net's total} -body {
    run_tool [case wiring_plain.spice] a
} -result {0 {a 5.250 fF}}

test wiring-command-between {two nets} -body {
    run_tool [case wiring_pieces.spice] inn inp
} -result {0 {inn inp 3.500 fF}}

test wiring-command-missing-net {a net the netlist does not hold fails the command} -body {
    run_tool [case wiring_plain.spice] d
} -result [list 1 "wiring: no net d in [case wiring_plain.spice]"]

test wiring-command-missing-file {a missing netlist fails the command} -body {
    lindex [run_tool [case wiring_no_such.spice]] 0
} -result 1

cleanupTests
