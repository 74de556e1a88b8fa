# Method tests of the gilbert_pd input-capacitance bench, on known parts and
# on the schematic

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval gilbert_cin {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable bench [file join $root benches gilbert_pd cin.sp]
    variable schematic [file join $root blocks gilbert_pd gilbert_pd.spice]
    variable operating_point [file join $root blocks gilbert_pd operating_point.spice]
    variable jobs [dict create]
    variable results [dict create]
    variable inputs 4
    variable frequency 500e6

    # Input 2 is measured in the bench's second copy of the block
    variable instance xport2
    variable measured_input in2_p

    # cgg is the intrinsic part alone; the overlaps are separate quantities
    variable quantities {cgg cgso cgdo cgbo}

    # Body capacitors of a kit poly resistor, half at each end
    variable resistor_capacitors {x0.xc0.c0 x0.xc1.c0}
}

# Ports of a subcircuit, in order
proc gilbert_cin::subckt_ports {text cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# The bench net on which a port of the block lands in the measuring copy
proc gilbert_cin::outer_net {net} {
    variable bench
    variable schematic
    variable instance
    set text [spice::read_text $bench]
    if {![regexp -line -nocase "^$instance\\s+(.*)\\s+gilbert_pd\\s*$" $text -> nets]} {
        error "$bench has no instance $instance of gilbert_pd"
    }
    set ports [subckt_ports [spice::read_text $schematic] gilbert_pd]
    set nets [regexp -all -inline {\S+} $nets]
    if {[llength $nets] != [llength $ports]} {
        error "$instance has [llength $nets] nets for [llength $ports] ports"
    }
    set index [lsearch -exact $ports $net]
    if {$index < 0} {
        return $instance.[string tolower $net]
    }
    return [string tolower [lindex $nets $index]]
}

# The gate resistor that the measured input feeds and the transistors on
# the far side of it, read from the schematic: a dict with resistor and
# devices, each device as {name model drain source}
proc gilbert_cin::gate_parts {} {
    variable schematic
    variable measured_input
    set resistors {}
    set transistors {}
    foreach line [split [spice::read_text $schematic] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]]} continue
        set model [lsearch -inline -regexp $fields {^sky130_fd_pr__}]
        if {[string match sky130_fd_pr__res_* $model]} {
            lappend resistors [lrange $fields 0 2]
        } elseif {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            lappend transistors [list {*}[lrange $fields 0 4] $model]
        }
    }

    set feeds [lsearch -all -inline -regexp $resistors "\\m$measured_input\\M"]
    if {[llength $feeds] != 1} {
        error "expected one resistor on $measured_input in $schematic, found [llength $feeds]"
    }
    lassign [lindex $feeds 0] resistor first second
    set gate [expr {$first eq $measured_input ? $second : $first}]

    set devices {}
    foreach transistor $transistors {
        lassign $transistor name drain gate_net source bulk model
        if {$gate_net eq $gate} {
            lappend devices [list $name $model $drain $source]
        }
    }
    if {[llength $devices] == 0} {
        error "no transistor gate on $gate in $schematic"
    }
    return [dict create resistor $resistor devices $devices]
}

proc gilbert_cin::device_vector {device quantity} {
    variable instance
    lassign $device name model
    return "@m.$instance.[string tolower $name].m$model\[$quantity\]"
}

proc gilbert_cin::capacitor_vector {resistor capacitor} {
    variable instance
    return "@c.$instance.[string tolower $resistor].$capacitor\[capacitance\]"
}

# Nodes that the hand sum takes as AC ground: every source and drain of
# the gates behind the resistor
proc gilbert_cin::held_nodes {} {
    set nodes {}
    foreach device [dict get [gate_parts] devices] {
        lassign $device name model drain source
        foreach net [list $drain $source] {
            set node [outer_net $net]
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# Operating-point and AC prints for the hand sum and the bias
proc gilbert_cin::op_control {} {
    variable quantities
    variable resistor_capacitors
    variable frequency
    set parts [gate_parts]
    set lines {.control {set num_threads=1} op}
    foreach device [dict get $parts devices] {
        lappend lines "print [lmap quantity $quantities {device_vector $device $quantity}]"
    }
    foreach capacitor $resistor_capacitors {
        lappend lines "print [capacitor_vector [dict get $parts resistor] $capacitor]"
    }
    lappend lines "print [lmap node [bias_nodes] {string cat v( $node )}]"
    lappend lines "ac lin 1 $frequency $frequency"
    lappend lines "print [lmap node [held_nodes] {string cat mag(v( $node ))}]" .endc
    return [join $lines \n]
}

# Every input of both copies, driven or held
proc gilbert_cin::bias_nodes {} {
    return {in1p in1n in2p in2n hold1p hold1n hold2p hold2n}
}

proc gilbert_cin::common_mode {} {
    variable operating_point
    set text [spice::read_text $operating_point]
    if {![regexp -line {^\.param\s+vcm_in\s*=\s*([-+0-9.eE]+)\s*$} $text -> value]} {
        error "no vcm_in in $operating_point"
    }
    return $value
}

proc gilbert_cin::start_all {} {
    variable root
    variable cases
    variable bench
    variable schematic
    variable work
    variable jobs

    set work [exec mktemp -d]
    set body [spice::body $bench]

    set runs [list \
        known         1 gilbert_cin_known_parts.spice   $body \
        order_30_70   1 gilbert_cin_30_70.spice         $body \
        order_70_30   1 gilbert_cin_70_30.spice         $body \
        cross         1 gilbert_cin_cross.spice         $body \
        series_rc     1 gilbert_cin_series_rc.spice     $body \
        inductive     1 gilbert_cin_inductive.spice     $body \
        open          1 gilbert_cin_open.spice          $body \
        just_negative 1 gilbert_cin_just_negative.spice $body \
        just_positive 1 gilbert_cin_just_positive.spice $body \
        garbled       1 gilbert_cin_garbled.spice       $body]
    set jobs [spice::start_cases "gilbert_pd cin method" $root $cases \
        {gilbert_pd} $work $runs]

    # The block's schematic lies under blocks/, where start_cases does not
    # look, so its runs are assembled here
    set op_body [spice::replace_control $body [op_control]]
    foreach {name text} [list schematic $body op $op_body] {
        set deck [spice::deck "gilbert_pd cin method, $name" [list $schematic] $text]
        dict set jobs $name [spice::start [file join $work $name] $deck]
    }
}

proc gilbert_cin::result {name} {
    return [spice::cached ::gilbert_cin $name]
}

# All four figures of a clean run, in printed order
proc gilbert_cin::cin {name} {
    variable inputs
    return [spice::figures [result $name] cin_ff $inputs]
}

proc gilbert_cin::cin_of {name index} {
    return [lindex [cin $name] $index]
}

proc gilbert_cin::within_all {measured expected tolerance} {
    if {[llength $measured] != [llength $expected]} {
        return "measured $measured, expected $expected"
    }
    foreach value $measured target $expected {
        set verdict [spice::within $value $target $tolerance]
        if {$verdict ne "ok"} {
            return $verdict
        }
    }
    return ok
}

# Exit status, figures printed, harness verdict and the deck's own reason
proc gilbert_cin::refusal {name reason} {
    variable inputs
    set result [result $name]
    set log [dict get $result log]
    return [list \
        [expr {[dict get $result status] != 0}] \
        [llength [spice::values $log cin_ff]] \
        [catch {spice::figures $result cin_ff $inputs}] \
        [regexp -nocase $reason $log]]
}

# The value that a refused input reads, from the deck's error line
proc gilbert_cin::refused_value {name input} {
    set log [dict get [result $name] log]
    if {![regexp "input $input reads (\\S+) fF" $log -> value]} {
        error "no reading of $input in the log of $name"
    }
    return $value
}

# Total gate capacitance behind the resistor, in fF, with the resistor's
# own body capacitance at both ends
proc gilbert_cin::hand_ff {} {
    variable quantities
    variable resistor_capacitors
    set result [result op]
    set parts [gate_parts]
    set total 0.0
    foreach device [dict get $parts devices] {
        foreach quantity $quantities {
            set total [expr {$total + [spice::figure $result [device_vector $device $quantity]]}]
        }
    }
    # A capacitor's reported capacitance already carries its multiplier
    foreach capacitor $resistor_capacitors {
        set total [expr {$total + [spice::figure $result [capacitor_vector [dict get $parts resistor] $capacitor]]}]
    }
    return [expr {$total * 1e15}]
}

# Imaginary part of the admittance of R in series with C, over omega, in fF
proc gilbert_cin::series_ff {ohm farad} {
    variable frequency
    set omega [expr {2.0 * acos(-1) * $frequency}]
    return [expr {$farad / (1.0 + ($omega * $ohm * $farad) ** 2) * 1e15}]
}

proc gilbert_cin::inductor_ff {henry} {
    variable frequency
    set omega [expr {2.0 * acos(-1) * $frequency}]
    return [expr {-1e15 / ($omega * $omega * $henry)}]
}

if {[catch {gilbert_cin::start_all} message]} {
    set gilbert_cin::setup_error $message
}

# Known parts

test gilbert_cin-1.1 {20 fF to vss and 10 fF to in2_n read 40 fF at in2_p} -body {
    spice::within [gilbert_cin::cin_of known 2] 40.0 0.01
} -result ok

test gilbert_cin-1.2 {the same parts on input 1 read 20 and 40, input 2 reads 40 and 20} -body {
    gilbert_cin::within_all [gilbert_cin::cin known] {20.0 40.0 40.0 20.0} 0.01
} -result ok

# The held port sits at AC ground, so a capacitor across the ports counts once
test gilbert_cin-1.3 {10 fF from in1_p to in2_n and 20 fF from in1_n to in2_p count once} -body {
    gilbert_cin::within_all [gilbert_cin::cin cross] {15.0 25.0 25.0 15.0} 0.01
} -result ok

# Figure order

test gilbert_cin-2.1 {30 on in1_p, 70 on in1_n, 70 on in2_p, 30 on in2_n read in that order} -body {
    gilbert_cin::within_all [gilbert_cin::cin order_30_70] {30.0 70.0 70.0 30.0} 0.01
} -result ok

test gilbert_cin-2.2 {70 on in1_p, 30 on in1_n, 30 on in2_p, 70 on in2_n read in that order} -body {
    gilbert_cin::within_all [gilbert_cin::cin order_70_30] {70.0 30.0 30.0 70.0} 0.01
} -result ok

# Series resistance

# 800 Ohm and 30 fF read 0.57 % below 30 fF, so 0.1 % tells them apart
test gilbert_cin-3.1 {800 Ohm in front of 30 fF reads the series admittance at in2_p} -body {
    set hand [gilbert_cin::series_ff 800.0 30e-15]
    list [spice::within [gilbert_cin::cin_of series_rc 2] $hand 0.001] \
        [spice::within [gilbert_cin::cin_of series_rc 2] 30.0 0.001]
} -match glob -result {ok {measured *}}

test gilbert_cin-3.2 {800 Ohm in front of 30 fF reads the series admittance at in2_n} -body {
    spice::within [gilbert_cin::cin_of series_rc 3] [gilbert_cin::series_ff 800.0 30e-15] 0.001
} -result ok

# Refusals and the limit

test gilbert_cin-4.1 {an inductor at in2_p stops the bench after the input-1 figures} -body {
    gilbert_cin::refusal inductive {input in2p reads -[0-9.e+]+ fF and not a positive capacitance}
} -result {1 2 1 1}

test gilbert_cin-4.2 {1 uH at in2_p reads the inductor's negative capacitance} -body {
    spice::within [gilbert_cin::refused_value inductive in2p] [gilbert_cin::inductor_ff 1e-6] 0.01
} -result ok

test gilbert_cin-4.3 {an open in2_n stops the bench after three figures} -body {
    gilbert_cin::refusal open {input in2n reads \S+ fF and not a positive capacitance}
} -result {1 3 1 1}

test gilbert_cin-4.4 {in1_n at -1 fF stops the bench after in1_p} -body {
    list {*}[gilbert_cin::refusal just_negative {input in1n reads -[0-9.e+]+ fF and not a positive capacitance}] \
        [spice::within [gilbert_cin::refused_value just_negative in1n] -1.0 0.01]
} -result {1 1 1 1 ok}

test gilbert_cin-4.5 {in1_n at +1 fF reads 1 fF} -body {
    gilbert_cin::within_all [gilbert_cin::cin just_positive] {5.0 1.0 5.0 5.0} 0.01
} -result ok

test gilbert_cin-4.6 {a stand-in that does not parse gives no figure} -body {
    gilbert_cin::refusal garbled {expression err}
} -result {1 0 1 1}

# Schematic

test gilbert_cin-5.1 {the schematic reads four positive figures} -body {
    lmap value [gilbert_cin::cin schematic] {expr {$value > 0}}
} -result {1 1 1 1}

test gilbert_cin-5.2 {the two inputs of each port read alike} -body {
    lassign [gilbert_cin::cin schematic] in1_p in1_n in2_p in2_n
    list [spice::within $in1_n $in1_p 0.01] [spice::within $in2_n $in2_p 0.01]
} -result {ok ok}

test gilbert_cin-5.3 {every input and the supply sit at the operating point} -body {
    set result [gilbert_cin::result op]
    set common [gilbert_cin::common_mode]
    set wrong {}
    foreach node [gilbert_cin::bias_nodes] {
        set value [spice::figure $result v($node)]
        if {abs($value - $common) > 1e-6} {
            lappend wrong "$node at $value V"
        }
    }
    set wrong
} -result {}

# The hand sum counts each gate's whole capacitance, which holds only while
# the antiphase drive leaves the sources and drains behind the gates still
test gilbert_cin-5.4 {the sources and drains of the input-2 gates stay at AC ground} -body {
    set result [gilbert_cin::result op]
    set moving {}
    foreach node [gilbert_cin::held_nodes] {
        set value [spice::figure $result mag(v($node))]
        if {$value > 1e-6} {
            lappend moving "$node at $value V"
        }
    }
    set moving
} -result {}

# The gate resistor in series lowers the AC reading by about (wRC)^2, near
# 3 % at the preliminary sizes
test gilbert_cin-5.5 {in2_p comes back as the hand sum of its gates and gate resistor} -body {
    spice::within [gilbert_cin::cin_of schematic 2] [gilbert_cin::hand_ff] 0.10
} -result ok

spice::finish_cases ::gilbert_cin
cleanupTests
