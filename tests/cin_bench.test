# Method tests of the input-capacitance measurement, on known capacitors

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval cin_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable bench [file join $root benches primitives quad.sp]
    variable method [file join $cases cin_method.sp]
    variable jobs [dict create]
    variable results [dict create]
    variable inputs 2
    variable frequency 500e6

    # Devices of the bench's third instance that each input drives
    variable devices {
        cinp {xa xd}
        cinn {xb xc}
    }

    # cgg is the intrinsic part alone; the overlaps are separate quantities
    variable quantities {cgg cgso cgdo cgbo}

    variable drive {vcinn cinn ccm dc 0 ac 1 180}
    variable no_drive {vcinn cinn ccm dc 0}
}

proc cin_bench::device {input index quantity} {
    variable devices
    set instance [lindex [dict get $devices $input] $index]
    return "@m.xdut3.$instance.msky130_fd_pr__nfet_01v8_lvt\[$quantity\]"
}

proc cin_bench::op_control {} {
    variable devices
    variable quantities
    variable frequency
    set lines {.control {set num_threads=1} op}
    foreach input [dict keys $devices] {
        foreach index {0 1} {
            lappend lines "print [lmap quantity $quantities {device $input $index $quantity}]"
        }
    }
    lappend lines "ac lin 1 $frequency $frequency" {print mag(v(ctaila)) mag(v(ctailb))} .endc
    return [join $lines \n]
}

# A method run: one stand-in in front of the method deck
proc cin_bench::start_method {name standin body} {
    variable cases
    variable work
    set path [file join $cases $standin]
    if {![file readable $path]} {
        error "missing case $path"
    }
    set deck [join [list "* cin method, $name" [spice::read_text $path] $body] \n]
    return [spice::start [file join $work $name] $deck]
}

proc cin_bench::start_all {} {
    variable root
    variable cases
    variable bench
    variable method
    variable work
    variable jobs
    variable drive
    variable no_drive

    set work [exec mktemp -d]

    # Method deck alone, cin.sp read in as signoff does, and once more as
    # ngspice's own include, where a bare $word after a blank is lost
    set method_body [spice::body $method]
    set root_path [string map {\\ \\\\ & \\&} $spice::root]
    set pattern {(?n)^(\.include\s+)\$ROOT(\S*)\s*$}
    if {[regsub $pattern [spice::read_text $method] "\\1\"$root_path\\2\"" included_body] != 1} {
        error "$method no longer includes cin.sp from \$ROOT"
    }

    foreach {name standin text} [list \
        known          cin_known_parts.spice $method_body \
        known_included cin_known_parts.spice $included_body \
        order_30_70    cin_30_70.spice       $method_body \
        order_70_30    cin_70_30.spice       $method_body \
        tied           cin_tied.spice        $method_body] {
        dict set jobs $name [start_method $name $standin $text]
    }

    # Quad bench on the cross_quad schematic and its stand-ins
    set body [spice::body $bench]
    set op_body [spice::replace_control $body [op_control]]
    set undriven_body [string map [list $drive $no_drive] $body]
    if {$undriven_body eq $body} {
        error "the bench no longer drives cinn with '$drive'"
    }

    set runs [list \
        plain        0 {}                          $body \
        op           0 {}                          $op_body \
        known_inp    1 cin_quad_known_inp.spice    $body \
        known_inn    1 cin_quad_known_inn.spice    $body \
        negative_inp 1 cin_quad_negative_inp.spice $body \
        negative_inn 1 cin_quad_negative_inn.spice $body \
        undriven     0 {}                          $undriven_body \
        garbled      1 cin_quad_garbled.spice      $body]
    set jobs [dict merge $jobs [spice::start_cases "cin bench method" $root $cases \
        {cross_quad} $work $runs [spice::row_params $root quad]]]
}

proc cin_bench::result {name} {
    return [spice::cached ::cin_bench $name]
}

# Both inputs' figures of a clean run, in printed order
proc cin_bench::cin {name} {
    variable inputs
    return [spice::figures [result $name] cin_ff $inputs]
}

proc cin_bench::cin_of {name index} {
    return [lindex [cin $name] $index]
}

# What a stand-in adds at one input over the plain schematic
proc cin_bench::added {name index} {
    return [expr {[cin_of $name $index] - [cin_of plain $index]}]
}

proc cin_bench::within_all {measured expected tolerance} {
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

# Sum over the input's two devices of their total gate capacitance, in fF.
# The tails stay at AC ground in antiphase, so the coupling to the other
# input through the shared source, which the drive counts twice, is already
# the cgs part of each gate's own total.
proc cin_bench::hand_ff {input} {
    variable quantities
    set result [result op]
    set total 0.0
    foreach index {0 1} {
        foreach quantity $quantities {
            set total [expr {$total + [spice::figure $result [device $input $index $quantity]]}]
        }
    }
    return [expr {$total * 1e15}]
}

# Exit status, figures printed, harness verdict and the deck's own reason
proc cin_bench::refusal {name reason} {
    variable inputs
    set result [result $name]
    set log [dict get $result log]
    return [list \
        [expr {[dict get $result status] != 0}] \
        [llength [spice::values $log cin_ff]] \
        [catch {spice::figures $result cin_ff $inputs}] \
        [regexp -nocase $reason $log]]
}

# Lines of a schematic less comments and capacitors
proc cin_bench::devices_of {path} {
    set kept {}
    foreach line [split [spice::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line] || [string match -nocase c* $line]} {
            continue
        }
        lappend kept $line
    }
    return $kept
}

if {[catch {cin_bench::start_all} message]} {
    set cin_bench::setup_error $message
}

# Method on known parts

test cin_bench-1.1 {20 fF to ground and 10 fF to inn read 40 fF at inp} -body {
    spice::within [cin_bench::cin_of known 0] 40.0 0.001
} -result ok

test cin_bench-1.2 {the 10 fF from inp read 20 fF at inn} -body {
    spice::within [cin_bench::cin_of known 1] 20.0 0.001
} -result ok

test cin_bench-1.3 {cin.sp reads the same under ngspice's own include} -body {
    cin_bench::within_all [cin_bench::cin known_included] {40.0 20.0} 0.001
} -result ok

# Figure order

test cin_bench-2.1 {30 fF on inp and 70 fF on inn print as 30 then 70} -body {
    cin_bench::within_all [cin_bench::cin order_30_70] {30.0 70.0} 0.001
} -result ok

test cin_bench-2.2 {70 fF on inp and 30 fF on inn print as 70 then 30} -body {
    cin_bench::within_all [cin_bench::cin order_70_30] {70.0 30.0} 0.001
} -result ok

# Known parts through the quad bench

test cin_bench-3.1 {known parts on inp add 40 fF at cinp} -body {
    spice::within [cin_bench::added known_inp 0] 40.0 0.01
} -result ok

test cin_bench-3.2 {known parts on inp add 20 fF at cinn} -body {
    spice::within [cin_bench::added known_inp 1] 20.0 0.01
} -result ok

test cin_bench-3.3 {known parts on inn add 20 fF at cinp} -body {
    spice::within [cin_bench::added known_inn 0] 20.0 0.01
} -result ok

test cin_bench-3.4 {known parts on inn add 40 fF at cinn} -body {
    spice::within [cin_bench::added known_inn 1] 40.0 0.01
} -result ok

test cin_bench-3.5 {the plain cross_quad reads alike on both inputs} -body {
    spice::within [cin_bench::cin_of plain 1] [cin_bench::cin_of plain 0] 0.01
} -result ok

test cin_bench-3.6 {each quad stand-in is the schematic with capacitors added} -body {
    set schematic [cin_bench::devices_of [file join $cin_bench::root cells cross_quad.spice]]
    lmap standin {known_inp known_inn negative_inp negative_inn} {
        expr {[cin_bench::devices_of [file join $cin_bench::cases cin_quad_$standin.spice]] eq $schematic}
    }
} -result {1 1 1 1}

# Refusals

test cin_bench-4.1 {a negative reading at cinp gives no figure} -body {
    cin_bench::refusal negative_inp {input cinp reads -[0-9.]+ fF and not a positive capacitance}
} -result {1 0 1 1}

# cinp is measured first and keeps its figure
test cin_bench-4.2 {a negative reading at cinn gives no figure for cinn} -body {
    cin_bench::refusal negative_inn {input cinn reads -[0-9.]+ fF and not a positive capacitance}
} -result {1 1 1 1}

test cin_bench-4.3 {cinn without AC drive gives no figure for cinn} -body {
    cin_bench::refusal undriven {input cinn carries no AC drive}
} -result {1 1 1 1}

test cin_bench-4.4 {a stand-in that does not parse gives no figure} -body {
    cin_bench::refusal garbled {expression err}
} -result {1 0 1 1}

test cin_bench-4.5 {inputs with no operating point give no figure} -body {
    cin_bench::refusal tied {the cin AC analysis did not run}
} -result {1 0 1 1}

# Hand sum from the operating point

# Both tails sit on current sinks, so the hand sum holds only while the
# antiphase drive leaves them still.
test cin_bench-5.1 {the tail nodes stay at AC ground in antiphase} -body {
    set result [cin_bench::result op]
    expr {[spice::figure $result mag(v(ctaila))] < 1e-6 && [spice::figure $result mag(v(ctailb))] < 1e-6}
} -result 1

test cin_bench-5.2 {cinp comes back as the hand sum of A and D} -body {
    spice::within [cin_bench::cin_of plain 0] [cin_bench::hand_ff cinp] 0.10
} -result ok

test cin_bench-5.3 {cinn comes back as the hand sum of B and C} -body {
    spice::within [cin_bench::cin_of plain 1] [cin_bench::hand_ff cinn] 0.10
} -result ok

# Harness

test cin_bench-6.1 {an include under $ROOT that is missing is refused} -body {
    catch {spice::inline ".include \$ROOT/benches/lib/none.sp"}
} -result 1

test cin_bench-6.2 {an operating-point body keeps one control block and no include} -body {
    set body [spice::replace_control [spice::body $cin_bench::bench] ".control\nop\n.endc"]
    list [regexp -all -line -nocase {^\.control$} $body] [regexp -all -line -nocase {^\s*\.inc} $body]
} -result {1 0}

test cin_bench-6.3 {a control block without .endc is refused} -body {
    catch {spice::replace_control ".control\nop\n" ".control\nop\n.endc"}
} -result 1

spice::finish_cases ::cin_bench
cleanupTests
