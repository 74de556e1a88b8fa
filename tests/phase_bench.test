# Method tests of the phase bench and its zero search, on behavioural stand-ins

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval phase_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable bench [file join $root benches gilbert_pd phase.sp]
    variable operating_point [file join $root blocks gilbert_pd operating_point.spice]
    variable jobs [dict create]
    variable results [dict create]
    variable figures {zero_phase_deg gain_ua_per_rad idd_ua}

    # The multiplier stand-in's own values, as in its case file
    variable gain 2e-3
    variable quiescent 100e-6
    variable draw 30e-6
    variable lag2_deg 9.0
    variable input1 0.181
    variable input2 0.3
    variable gain_step_deg 5.0

    # Temperature coefficient of the stand-in's delay resistors in the loop
    variable delay_tc 0.02

    # Outputs of the search method deck at 60, 90 and 120 deg, fitted zero
    # nearest to 60, to 90 and to 120 deg
    variable samples {60 -1.0 90 1.5 120 3.0}
    variable samples_90 {60 -3.0 90 -0.2 120 2.0}
    variable samples_120 {60 -3.0 90 -2.0 120 0.5}
}

proc phase_bench::rad {degrees} {
    return [expr {$degrees * acos(-1.0) / 180.0}]
}

proc phase_bench::deg {radians} {
    return [expr {$radians * 180.0 / acos(-1.0)}]
}

# Text with each change made once at least, else an error
proc phase_bench::changed {text changes} {
    foreach {old new} $changes {
        set next [string map [list $old $new] $text]
        if {$next eq $text} {
            error "'$old' not found"
        }
        set text $next
    }
    return $text
}

# Everything after the title line of a text, with $ROOT read in
proc phase_bench::inline_text {text} {
    set end [string first \n $text]
    return [spice::inline [string range $text [expr {$end + 1}] end]]
}

# An include under $ROOT turned into ngspice's own include of the file
proc phase_bench::own_include {text file} {
    variable root
    return [changed $text [list "\$ROOT/$file" "\"[file join $root $file]\""]]
}

# Zero of the fitted sinusoid through the three samples, from its closed
# form, where the deck bisects
proc phase_bench::fitted_zero {samples} {
    lassign $samples x1 y1 x2 y2 x3 y3
    set dc1 [expr {cos([rad $x1]) - cos([rad $x2])}]
    set ds1 [expr {sin([rad $x1]) - sin([rad $x2])}]
    set dc2 [expr {cos([rad $x3]) - cos([rad $x2])}]
    set ds2 [expr {sin([rad $x3]) - sin([rad $x2])}]
    set det [expr {$dc1 * $ds2 - $dc2 * $ds1}]
    set b [expr {(($y1 - $y2) * $ds2 - ($y3 - $y2) * $ds1) / $det}]
    set c [expr {($dc1 * ($y3 - $y2) - $dc2 * ($y1 - $y2)) / $det}]
    set a [expr {$y2 - $b * cos([rad $x2]) - $c * sin([rad $x2])}]
    set zero [deg [expr {atan2($c, $b) - acos(-$a / hypot($b, $c))}]]
    return [expr {fmod($zero + 720.0, 360.0)}]
}

# Output at x that makes a secant from (x0, y0) through (x, y) land at target
proc phase_bench::secant_value {x0 y0 x target} {
    set ahead [expr {$target - $x}]
    return [expr {$y0 * $ahead / ($ahead + $x - $x0)}]
}

# Breakpoints of the method deck's output: the samples, the fitted zero
# placed so that the first secant lands at first, and, when second is
# given, the first estimate placed so that the second lands there
proc phase_bench::search_points {samples first {second {}}} {
    set zero [fitted_zero $samples]
    set nearest [lindex $samples 0]
    foreach {x y} $samples {
        if {abs($x - $zero) < abs($nearest - $zero)} {
            set nearest $x
        }
    }
    set at_zero [secant_value $nearest [dict get $samples $nearest] $zero $first]
    set points [dict merge $samples [dict create $zero $at_zero]]
    if {$second ne ""} {
        dict set points $first [secant_value $zero $at_zero $first $second]
    }
    set sorted [lsort -real -stride 2 -index 0 $points]
    set sorted [list 0.0 [lindex $sorted 1] {*}$sorted 180.0 [lindex $sorted end]]
    return [join [lmap value $sorted {format %.15g $value}] ", "]
}

proc phase_bench::start_method {name points} {
    variable cases
    variable work
    variable jobs
    set text [spice::read_text [file join $cases phase_search_method.spice]]
    set body [inline_text [changed $text [list @POINTS@ $points]]]
    dict set jobs $name [spice::start [file join $work $name] "* phase search method, $name\n$body"]
}

# A bench run with a stand-in in place of the cell. Stand-ins hold no kit
# device, so their decks leave out the model library, which takes most of
# a run to read.
proc phase_bench::start_bench {name standin body} {
    variable work
    variable jobs
    set deck [join [list "* phase bench method, $name" ".temp 27" ".param vdd=1.8" \
        [spice::read_text [file join $work standins $standin]] $body] \n]
    dict set jobs $name [spice::start [file join $work $name] $deck]
}

proc phase_bench::start_all {} {
    variable cases
    variable bench
    variable work
    variable jobs
    variable delay_tc
    variable samples
    variable samples_90
    variable samples_120

    set work [exec mktemp -d]
    set text [spice::read_text $bench]
    set body [spice::body $bench]

    # Stand-ins, each a change of the multiplier
    set multiplier [spice::read_text [file join $cases phase_multiplier.spice]]
    set subckt {.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n}
    set standins [dict create \
        known       {} \
        inside_low  {{.param lag1_deg=0} {.param lag1_deg=29} {.param lag2_deg=9} {.param lag2_deg=0}} \
        past_low    {{.param lag1_deg=0} {.param lag1_deg=31} {.param lag2_deg=9} {.param lag2_deg=0}} \
        inside_high {{.param lag2_deg=9} {.param lag2_deg=29}} \
        past_high   {{.param lag2_deg=9} {.param lag2_deg=31}} \
        reversed    [list $subckt [string map {{out_p out_n} {out_n out_p}} $subckt]] \
        no_crossing {{.param offset=0} {.param offset=60e-6}} \
        warm_delay  [list {.param delay_tc=0} ".param delay_tc=$delay_tc"]]
    file mkdir [file join $work standins]
    dict for {name changes} $standins {
        spice::write_text [file join $work standins phase_$name.spice] [changed $multiplier $changes]
    }

    # Bench bodies
    set missing_op [inline_text [own_include [changed $text \
        {operating_point.spice no_operating_point.spice}] blocks/gilbert_pd/no_operating_point.spice]]
    set garbled [changed $body {{{input2_amplitude/2}} {{input2_amplitude/*2}}}]
    set loop [spice::read_text [file join $cases phase_loop.spice]]
    set loop_body [spice::replace_control $body [inline_text $loop]]
    set loop_own [spice::replace_control $body \
        [join [lrange [split [own_include $loop benches/gilbert_pd/zero_search.sp] \n] 1 end] \n]]

    foreach {name standin text} [list \
        known       phase_known.spice       $body \
        inside_low  phase_inside_low.spice  $body \
        past_low    phase_past_low.spice    $body \
        inside_high phase_inside_high.spice $body \
        past_high   phase_past_high.spice   $body \
        reversed    phase_reversed.spice    $body \
        no_crossing phase_no_crossing.spice $body \
        missing_op  phase_known.spice       $missing_op \
        garbled     phase_known.spice       $garbled \
        loop        phase_warm_delay.spice  $loop_body \
        loop_own    phase_warm_delay.spice  $loop_own] {
        start_bench $name $standin $text
    }

    # Search method on known outputs, no kit needed
    foreach {name first second} {
        first_past_high    150.1 {}
        first_inside_high  149.9 100.0
        first_past_low     29.9  {}
        first_inside_low   30.1  80.0
        second_past_high   100.0 150.1
        second_inside_high 100.0 149.9
        second_past_low    100.0 29.9
        second_inside_low  100.0 30.1} {
        start_method $name [search_points $samples $first $second]
    }
    start_method nearest_90 [search_points $samples_90 140.0 95.0]
    start_method nearest_120 [search_points $samples_120 40.0 110.0]

    # The first secant 0.0002 deg from the fitted zero on a flat stretch:
    # the search has converged there and the outputs agree to the last digit
    set zero [fitted_zero $samples]
    set next [expr {$zero + 0.0002}]
    set nearest [lindex $samples 0]
    foreach {x y} $samples {
        if {abs($x - $zero) < abs($nearest - $zero)} {
            set nearest $x
        }
    }
    set at_zero [secant_value $nearest [dict get $samples $nearest] $zero $next]
    set points [dict merge $samples [dict create $zero $at_zero $next $at_zero]]
    set points [lsort -real -stride 2 -index 0 $points]
    set points [list 0.0 [lindex $points 1] {*}$points 180.0 [lindex $points end]]
    start_method converged [join [lmap value $points {format %.15g $value}] ", "]
    variable converged_at $next

    # Output held at its 60 deg value up to 80 deg, past the fitted zero
    set flat [dict merge $samples [dict create 80.0 [dict get $samples 60]]]
    start_method flat [join [lsort -real -stride 2 -index 0 [list 0.0 -1.0 {*}$flat 180.0 3.0]] ", "]
}

proc phase_bench::result {name} {
    return [spice::cached ::phase_bench $name]
}

proc phase_bench::figure {name figure} {
    return [spice::figure [result $name] $figure]
}

# Zero of the multiplier whose inputs pass RCs of the given lags
proc phase_bench::hand_zero {lag1 lag2} {
    return [expr {90.0 + $lag2 - $lag1}]
}

# Slope of gain * v1 * v2 over the zero +/- gain_step_deg, in uA/rad. Input
# 2 reaches the multiplier cos(lag) smaller after its RC.
proc phase_bench::hand_gain {} {
    variable gain
    variable input1
    variable input2
    variable lag2_deg
    variable gain_step_deg
    set step [rad $gain_step_deg]
    return [expr {$gain * $input1 * $input2 * cos([rad $lag2_deg]) / 2.0 * sin($step) / $step * 1e6}]
}

# Both loads, the stand-in's own draw and the reference current, in uA
proc phase_bench::hand_idd {} {
    variable quiescent
    variable draw
    variable operating_point
    if {![regexp -line {^\.param\s+ibias_ua\s*=\s*([-+.0-9eE]+)\s*$} \
            [spice::read_text $operating_point] -> ibias_ua]} {
        error "no ibias_ua in $operating_point"
    }
    return [expr {(2.0 * $quiescent + $draw) * 1e6 + $ibias_ua}]
}

# Zero of the loop's stand-in at a temperature, input 2 delayed by an RC
# whose resistor has the coefficient delay_tc
proc phase_bench::hand_loop_zero {temperature} {
    variable lag2_deg
    variable delay_tc
    set ratio [expr {1.0 + $delay_tc * ($temperature - 27.0)}]
    return [expr {90.0 + [deg [expr {atan(tan([rad $lag2_deg]) * $ratio)}]]}]
}

proc phase_bench::near {measured expected tolerance} {
    if {abs($measured - $expected) <= $tolerance} {
        return ok
    }
    return "measured $measured, expected $expected"
}

# Exit status, figures printed, harness verdict, an Error line and the
# deck's own reason
proc phase_bench::refusal {name reason} {
    variable figures
    set result [result $name]
    set log [dict get $result log]
    set printed 0
    foreach figure $figures {
        incr printed [llength [spice::values $log $figure]]
    }
    return [list \
        [expr {[dict get $result status] != 0}] \
        $printed \
        [catch {spice::figures $result zero_phase_deg 1}] \
        [regexp -line -nocase {^error: } $log] \
        [regexp -nocase $reason $log]]
}

if {[catch {phase_bench::start_all} message]} {
    set phase_bench::setup_error $message
}

# Known zero

test phase_bench-1.1 {a multiplier with input 2 lagging 9 deg reads 99 deg} -body {
    phase_bench::near [phase_bench::figure known zero_phase_deg] [phase_bench::hand_zero 0 9] 0.05
} -result ok

test phase_bench-1.2 {each figure is printed exactly once} -body {
    set result [phase_bench::result known]
    lmap figure $phase_bench::figures {llength [spice::figures $result $figure 1]}
} -result {1 1 1}

test phase_bench-1.3 {a run takes seven transients} -body {
    regexp -all -line {^No\. of Data Rows} [dict get [phase_bench::result known] log]
} -result 7

# Gain and supply current

test phase_bench-2.1 {the gain with held outputs comes back as k A1 A2 / 2} -body {
    spice::within [phase_bench::figure known gain_ua_per_rad] [phase_bench::hand_gain] 0.02
} -result ok

test phase_bench-2.2 {idd is both loads, the stand-in's draw and the reference current} -body {
    spice::within [phase_bench::figure known idd_ua] [phase_bench::hand_idd] 0.005
} -result ok

# Bracket edges through the bench. A sinusoidal detector with its zero
# outside 60 to 120 deg shows no crossing at the three points.

test phase_bench-3.1 {a zero at 61 deg reads 61} -body {
    phase_bench::near [phase_bench::figure inside_low zero_phase_deg] [phase_bench::hand_zero 29 0] 0.05
} -result ok

test phase_bench-3.2 {a zero at 59 deg fails the search} -body {
    phase_bench::refusal past_low {no rising crossing between 60 and 120 deg}
} -result {1 0 1 1 1}

test phase_bench-3.3 {a zero at 119 deg reads 119} -body {
    phase_bench::near [phase_bench::figure inside_high zero_phase_deg] [phase_bench::hand_zero 0 29] 0.05
} -result ok

test phase_bench-3.4 {a zero at 121 deg fails the search} -body {
    phase_bench::refusal past_high {no rising crossing between 60 and 120 deg}
} -result {1 0 1 1 1}

test phase_bench-3.5 {swapped outputs fail the search} -body {
    phase_bench::refusal reversed {no rising crossing between 60 and 120 deg}
} -result {1 0 1 1 1}

test phase_bench-3.6 {an output offset past the swing fails the search} -body {
    phase_bench::refusal no_crossing {no rising crossing between 60 and 120 deg}
} -result {1 0 1 1 1}

# Window edges of the search, on outputs that are known functions of the lag

test phase_bench-4.1 {a first secant estimate at 150.1 deg fails} -body {
    phase_bench::refusal first_past_high {estimate (150\.1|150\.099\d*) deg after 4 transients lies outside}
} -result {1 0 1 1 1}

test phase_bench-4.2 {a first secant estimate at 149.9 deg goes on} -body {
    spice::within [phase_bench::figure first_inside_high zero_phase_deg] 100.0 1e-5
} -result ok

test phase_bench-4.3 {a first secant estimate at 29.9 deg fails} -body {
    phase_bench::refusal first_past_low {estimate (29\.9|29\.8999\d*) deg after 4 transients lies outside}
} -result {1 0 1 1 1}

test phase_bench-4.4 {a first secant estimate at 30.1 deg goes on} -body {
    spice::within [phase_bench::figure first_inside_low zero_phase_deg] 80.0 1e-5
} -result ok

test phase_bench-4.5 {a second secant estimate at 150.1 deg fails} -body {
    phase_bench::refusal second_past_high {estimate (150\.1|150\.099\d*) deg after 5 transients lies outside}
} -result {1 0 1 1 1}

test phase_bench-4.6 {a second secant estimate at 149.9 deg is the zero} -body {
    spice::within [phase_bench::figure second_inside_high zero_phase_deg] 149.9 1e-5
} -result ok

test phase_bench-4.7 {a second secant estimate at 29.9 deg fails} -body {
    phase_bench::refusal second_past_low {estimate (29\.9|29\.8999\d*) deg after 5 transients lies outside}
} -result {1 0 1 1 1}

test phase_bench-4.8 {a second secant estimate at 30.1 deg is the zero} -body {
    spice::within [phase_bench::figure second_inside_low zero_phase_deg] 30.1 1e-5
} -result ok

test phase_bench-4.9 {an output flat between the fitted zero and 60 deg fails} -body {
    list [expr {[phase_bench::fitted_zero $phase_bench::samples] < 80.0}] \
        {*}[phase_bench::refusal flat {flat secant at [0-9.]+ deg after 4 transients}]
} -result {1 1 0 1 1 1}

test phase_bench-4.12 {a first secant within the resolution of the fitted zero, on an equal output, has converged} -body {
    spice::within [phase_bench::figure converged zero_phase_deg] $phase_bench::converged_at 1e-5
} -result ok

test phase_bench-4.10 {the first secant starts from 90 deg when the fitted zero lies nearest} -body {
    spice::within [phase_bench::figure nearest_90 zero_phase_deg] 95.0 1e-5
} -result ok

test phase_bench-4.11 {the first secant starts from 120 deg when the fitted zero lies nearest} -body {
    spice::within [phase_bench::figure nearest_120 zero_phase_deg] 110.0 1e-5
} -result ok

# The search three times in one run

test phase_bench-5.1 {the loop records the failed search and goes on} -body {
    spice::figures [phase_bench::result loop] zero_found 3
} -result {1.000000e+00 0.000000e+00 1.000000e+00}

test phase_bench-5.2 {the loop's two searches read their known zeros} -body {
    set zeros [spice::figures [phase_bench::result loop] zero_phase_deg 3]
    list \
        [phase_bench::near [lindex $zeros 0] [phase_bench::hand_loop_zero 27] 0.05] \
        [phase_bench::near [lindex $zeros 2] [phase_bench::hand_loop_zero -10] 0.05]
} -result {ok ok}

test phase_bench-5.3 {the loop reads the same under ngspice's own include} -body {
    set result [phase_bench::result loop_own]
    expr {[spice::figures $result zero_found 3] eq [spice::figures [phase_bench::result loop] zero_found 3]
        && [spice::figures $result zero_phase_deg 3] eq [spice::figures [phase_bench::result loop] zero_phase_deg 3]}
} -result 1

test phase_bench-5.4 {the loop's stand-in lies past the bracket at 200 C} -body {
    expr {[phase_bench::hand_loop_zero 200] > 120.0}
} -result 1

# Broken inputs

test phase_bench-6.1 {a missing operating-point file is refused when read in} -body {
    set text [phase_bench::changed [spice::read_text $phase_bench::bench] \
        {operating_point.spice no_operating_point.spice}]
    list [catch {phase_bench::inline_text $text} message] [string match "no file at *" $message]
} -result {1 1}

test phase_bench-6.2 {a missing operating-point file fails under ngspice} -body {
    phase_bench::refusal missing_op {could not find include file .*/no_operating_point\.spice}
} -result {1 0 1 1 1}

test phase_bench-6.3 {a garbled source line fails} -body {
    phase_bench::refusal garbled {expression err: input2_amplitude/\*2}
} -result {1 0 1 1 1}

spice::finish_cases ::phase_bench
cleanupTests
