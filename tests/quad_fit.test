# Cross-quad wiring fit: its parts on known numbers, then the committed fit
# against a quad it did not use

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools quad_fit.tcl]

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc scratch {} {
    return [exec mktemp -d]
}

proc fF {result} {
    dict map {figure value} $result {format %.6f $value}
}

# Names and counts
test quad_fit-name {a name from width in nm, fingers, units and rows} -body {
    list [quad_fit::name {0.5 4 4 4}] [quad_fit::name {1.305 2 4 4}]
} -result {quad_fit_w0500_f4_m4_r4 quad_fit_w1305_f2_m4_r4}

test quad_fit-name-neighbours {widths 5 nm apart keep names of their own} -body {
    expr {[quad_fit::name {0.625 4 4 4}] ne [quad_fit::name {0.63 4 4 4}]}
} -result 1

test quad_fit-counts {gate fingers of one input and rows} -body {
    list [quad_fit::counts {1.0 2 4 4}] [quad_fit::counts {0.5 12 4 4}]
} -result {{16 4} {96 4}}

test quad_fit-device-width {one device's gate width} -body {
    format %.2f [quad_fit::device_width {0.63 4 4 4}]
} -result 10.08

test quad_fit-pattern-eight-rows {eight-row quads are not fitted} -body {
    quad_fit::pattern {1.0 2 8 8}
} -returnCodes error -match glob -result {quad_fit: no pattern of 8 units a device in 8 rows*}

test quad_fit-pattern-long-rows {ABBAABBA rows are not fitted} -body {
    quad_fit::pattern {1.0 2 8 4}
} -returnCodes error -match glob -result {quad_fit: no pattern of 8 units a device in 4 rows*}

# Geometries
test quad_fit-geometries-three {three finger counts at each width} -body {
    quad_fit::check_geometries {{2.0 2 4 4} {1.0 2 4 4} {2.0 4 4 4} {1.0 4 4 4}
        {2.0 6 4 4} {1.0 6 4 4}} 3
} -result {1.0 2.0}

test quad_fit-geometries-two {two finger counts at one width, one of them twice} -body {
    quad_fit::check_geometries {{1.0 2 4 4} {1.0 4 4 4} {1.0 4 4 4}
        {2.0 2 4 4} {2.0 4 4 4} {2.0 6 4 4}} 3
} -returnCodes error -result {quad_fit: 1.0 um has 2 finger counts, not the 3 a width needs}

test quad_fit-geometries-committed {the generator's quads and widths} -body {
    set widths [quad_fit::check_geometries $quad_fit::geometries $quad_fit::least_fingers]
    list [expr {$quad_fit::least_fingers >= 3}] \
        [lmap width {0.5 1.0 2.0} {expr {$width in $widths}}]
} -result {1 {1 1 1}}

# Contact steps
proc step_at {step width} {
    expr {$width >= $step}
}

test quad_fit-steps-bracketed {a step with a fitted width on each grid side} -body {
    quad_fit::check_steps {0.5 0.695 0.7 1.0} {step_at 0.7}
} -result 0.7

test quad_fit-steps-one-grid-short {a step one grid width past the lower fitted width} -body {
    quad_fit::check_steps {0.5 0.69 0.7 1.0} {step_at 0.695}
} -returnCodes error -result {quad_fit: the drawer's contacts change between 0.69 and 0.7 um (at 0.695 um), so the fit needs a width on each side of the step}

test quad_fit-steps-inside {a step well inside an interval} -body {
    quad_fit::check_steps {0.5 1.0} {step_at 0.7}
} -returnCodes error -match glob -result {quad_fit: the drawer's contacts change between 0.5 and 1.0 um (at 0.7 um)*}

test quad_fit-steps-at-upper {a step on the upper fitted width, with grid widths before it} -body {
    quad_fit::check_steps {0.5 0.69 0.7 1.0} {step_at 0.7}
} -returnCodes error -match glob -result {quad_fit: the drawer's contacts change between 0.69 and 0.7 um (at 0.7 um)*}

test quad_fit-steps-drawer {the fitted widths bracket every contact step of the drawer} -body {
    quad_fit::check_steps [quad_fit::check_geometries $quad_fit::geometries 3]
} -result {0.63 1.31 1.99}

# Schematics
test quad_fit-schematic-four-rows {dummies at both ends of the two rows of each pair} -body {
    set directory [scratch]
    set name [quad_fit::write_cell {1.0 2 4 4} $directory]
    set lines [read_lines [file join $directory $name.spice]]
    file delete -force $directory
    lrange $lines 2 end
} -result {{XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=8} {XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=8} {XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=8} {XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=8} {XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=4} {XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=4} .ends}

test quad_fit-schematic-two-dummies {two dummies an end} -body {
    set directory [scratch]
    set name [quad_fit::write_cell {0.5 4 4 4} $directory 2]
    set lines [read_lines [file join $directory $name.spice]]
    set dict [read_lines [file join $directory $name.tcl]]
    file delete -force $directory
    list [lsearch -all -inline -glob $lines XDS*] [lsearch -inline -glob $dict dummies*]
} -result {{{XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=8} {XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=8}} {dummies    2}}

test quad_fit-schematic-no-dummies {no dummies, no dummy devices} -body {
    set directory [scratch]
    set name [quad_fit::write_cell {1.0 2 4 4} $directory 0]
    set lines [read_lines [file join $directory $name.spice]]
    file delete -force $directory
    lsearch -all -inline -glob $lines XDS*
} -result {}

test quad_fit-schematic-odd-fingers {an odd count of fingers ends a row on a drain} -body {
    quad_fit::write_cell {2.0 1 4 4} /nonexistent
} -returnCodes error -match glob -result {quad_fit: 1 fingers a unit end a row on a drain*}

# Fit
proc point {fingers rows gate {width 1.0}} {
    return [dict create name [format quad_w%04d_%d [expr {round($width * 1000)}] $fingers] \
        w $width device [expr {$width * $fingers / 2}] fingers $fingers rows $rows \
        gate $gate gate_inn [expr {$gate + 0.1}] gate_coupling 1.0 source [expr {2 * $gate}]]
}

proc terms {fit} {
    lmap term {per_finger per_row} {format %.6f [dict get $fit $term]}
}

test quad_fit-fit-exact {points on a line give back its terms} -body {
    terms [quad_fit::fit [list [point 16 4 16.0] [point 32 4 24.0] [point 32 8 32.0]] gate]
} -result {0.500000 2.000000}

test quad_fit-fit-least-squares {three points that no line through the origin holds} -body {
    terms [quad_fit::fit [list [point 1 0 1.0] [point 0 1 2.0] [point 1 1 6.0]] gate]
} -result {2.000000 3.000000}

test quad_fit-fit-four-rows {four rows throughout: the row term is a quarter of the rest} -body {
    terms [quad_fit::fit [list [point 16 4 5.0] [point 32 4 7.0] [point 48 4 9.0]] gate]
} -result {0.125000 0.750000}

test quad_fit-fit-proportional {rows in proportion to fingers at every point} -body {
    quad_fit::fit [list [point 16 4 20.0] [point 32 8 40.0] [point 64 16 70.0]] gate
} -returnCodes error -match glob -result {quad_fit: the points hold fingers and rows in one proportion*}

test quad_fit-fit-one-count {one finger count at a width cannot part the terms} -body {
    quad_fit::fit_widths [list [point 32 4 8.0] [point 32 4 8.2] [point 32 4 8.1]]
} -returnCodes error -match glob -result {quad_fit: the points hold fingers and rows in one proportion*}

test quad_fit-fit-widths {each width on its own points, whichever order they come in} -body {
    set points [list [point 16 4 6.0 2.0] [point 16 4 5.0 1.0] [point 32 4 9.0 2.0] \
        [point 32 4 7.0 1.0] [point 48 4 12.0 2.0] [point 48 4 9.0 1.0]]
    lmap order [list $points [lreverse $points]] {
        set fits [quad_fit::fit_widths $order]
        list [dict keys $fits] [terms [dict get $fits 1.0 gate]] \
            [terms [dict get $fits 2.0 gate]] [terms [dict get $fits 2.0 source]]
    }
} -result [lrepeat 2 {{1.0 2.0} {0.125000 0.750000} {0.187500 0.750000} {0.375000 1.500000}}]

test quad_fit-predict {a finger term and a row term} -body {
    quad_fit::predict {per_finger 0.5 per_row 2.0} 16 4
} -result 16.0

test quad_fit-residual-span {the larger residual of two, in both orders} -body {
    set fits {1.0 {gate {per_finger 0.1 per_row 1.0}}}
    set near [point 16 4 5.6 1.0]
    dict set near gate [expr {5.6 / 0.99}]
    set far [point 16 4 5.6 1.0]
    dict set far gate [expr {5.6 / 1.03}]
    list [quad_fit::residual_span [list $near $far] $fits gate] \
        [quad_fit::residual_span [list $far $near] $fits gate]
} -result {3.00 3.00}

test quad_fit-gate-spread {the larger gap between the gate nets, in both orders} -body {
    set small {gate 5.0 gate_inn 5.1}
    set large {gate 6.3 gate_inn 6.0}
    list [format %.3f [quad_fit::gate_spread [list $small $large]]] \
        [format %.3f [quad_fit::gate_spread [list $large $small]]]
} -result {0.300 0.300}

test quad_fit-words {steps named in prose} -body {
    list [quad_fit::words {0.63}] [quad_fit::words {0.63 1.31}] [quad_fit::words {0.63 1.31 1.99}]
} -result {0.63 {0.63 and 1.31} {0.63, 1.31 and 1.99}}

# Interpolation, on fits made up for the purpose; widths out of order
set made {
    rows {4}
    widths {
        2.0 {gate {per_finger 0.4 per_row 2.0} source {per_finger 1.5 per_row 4.0}}
        1.0 {gate {per_finger 0.1 per_row 1.0} source {per_finger 0.5 per_row 2.0}}
        1.2 {gate {per_finger 0.2 per_row 1.0} source {per_finger 0.5 per_row 2.0}}
    }
}

test quad_fit-at-between {between the two nearest widths, not the outer ones} -body {
    # 1.6 um is halfway from 1.2 to 2.0: gate 0.3 * 16 + 1.5 * 4, source 1.0 * 16 + 3.0 * 4
    fF [quad_fit::wiring_at 1.6 16 4 $made]
} -result {gate 10.800000 source 28.000000}

test quad_fit-at-between-low {a quarter of the way from 1.0 to 1.2 um} -body {
    # gate 0.125 * 32 + 1.0 * 4, source 0.5 * 32 + 2.0 * 4
    fF [quad_fit::wiring_at 1.05 32 4 $made]
} -result {gate 8.000000 source 24.000000}

test quad_fit-at-fitted {at a fitted width, that width's terms} -body {
    fF [quad_fit::wiring_at 1.2 16 4 $made]
} -result {gate 7.200000 source 16.000000}

test quad_fit-at-ends {the lowest and the highest fitted width} -body {
    list [fF [quad_fit::wiring_at 1.0 16 4 $made]] [fF [quad_fit::wiring_at 2.0 16 4 $made]]
} -result {{gate 5.600000 source 16.000000} {gate 14.400000 source 40.000000}}

test quad_fit-at-below {one grid width under the lowest fitted width} -body {
    quad_fit::wiring_at 0.995 16 4 $made
} -returnCodes error -result {quad_wiring: 0.995 um is outside the fitted 1.0 to 2.0 um}

test quad_fit-at-above {one grid width over the highest fitted width} -body {
    quad_fit::wiring_at 2.005 16 4 $made
} -returnCodes error -result {quad_wiring: 2.005 um is outside the fitted 1.0 to 2.0 um}

test quad_fit-at-garbled-width {a width that is no number} -body {
    quad_fit::wiring_at 1.5um 16 4 $made
} -returnCodes error -result {quad_wiring: width '1.5um' is not a number}

test quad_fit-at-off-grid {a width off the drawing grid} -body {
    quad_fit::wiring_at 1.502 16 4 $made
} -returnCodes error -result {quad_wiring: 1.502 um is off the 5 nm grid}

test quad_fit-at-garbled-fingers {fingers that are no count} -body {
    lmap fingers {16.5 x 0 -16} {catch {quad_fit::wiring_at 1.5 $fingers 4 $made}}
} -result {1 1 1 1}

test quad_fit-at-rows {a row count the fit does not cover} -body {
    list [catch {quad_fit::wiring_at 1.5 16 8 $made} message] $message \
        [catch {quad_fit::wiring_at 1.5 16 four $made}]
} -result {1 {quad_wiring: the fit covers 4 rows, not '8'} 1}

# Tolerance
test quad_fit-judge-inside-low {9.9 % under the measured figure} -body {
    quad_fit::judge gate 100.0 90.1 0.10
} -result {}

test quad_fit-judge-inside-high {9.9 % over the measured figure} -body {
    quad_fit::judge gate 100.0 109.9 0.10
} -result {}

test quad_fit-judge-past-low {10.1 % under the measured figure} -body {
    quad_fit::judge gate 100.0 89.9 0.10
} -result {gate measured 100.000 fF, fitted 89.900 fF, -10.1 %, past 10 %}

test quad_fit-judge-past-high {10.1 % over the measured figure} -body {
    quad_fit::judge source 100.0 110.1 0.10
} -result {source measured 100.000 fF, fitted 110.100 fF, +10.1 %, past 10 %}

test quad_fit-judge-zero {no wiring at all is not within anything} -body {
    quad_fit::judge gate 0.0 0.0 0.10
} -result {gate measured 0.000 fF, which is no wiring}

# Writing a fit
test quad_fit-write {a written fit reads back and interpolates} -body {
    set points [list [point 16 4 5.0 1.0] [point 32 4 7.0 1.0] [point 48 4 9.0 1.0] \
        [point 16 4 6.0 2.0] [point 32 4 9.0 2.0] [point 48 4 12.0 2.0]]
    set directory [scratch]
    set path [file join $directory fit.tcl]
    quad_fit::write_fit $path $points [quad_fit::fit_widths $points] {}
    set fit [quad_fit::read_fit $path]
    set child [interp create -safe]
    $child eval [join [read_lines $path] \n]
    # halfway: gate 0.15625 * 32 + 0.75 * 4, source twice that
    set result [fF [$child eval {quad_wiring_at 1.5 32 4}]]
    interp delete $child
    set first [lindex [read_lines $path] 0]
    set wide [lsearch -all -inline -glob [read_lines $path] {*quad_w2000_48*}]
    file delete -force $directory
    list $first [dict keys [dict get $fit widths]] $result [llength $wide]
} -result {{# Generated by make devices (tools/quad_fit.tcl); do not edit} {1.0 2.0} {gate 8.000000 source 16.000000} 2}

# Reading a fit
proc fit_file {text} {
    set directory [scratch]
    set path [file join $directory fit.tcl]
    quad_fit::write_text $path $text
    set status [catch {quad_fit::read_fit $path} message]
    file delete -force $directory
    list $status [string map [list $path PATH] $message]
}

set rule [quad_fit::proc_text quad_fit::wiring_at ::quad_wiring_at]

test quad_fit-read-missing {a fit file that does not exist} -body {
    quad_fit::read_fit [file join $root tests cases wiring_no_such_fit.tcl]
} -returnCodes error -match glob -result {quad_fit: no fit at *; make devices writes it}

test quad_fit-read-garbled {a file that is no fit} -body {
    quad_fit::read_fit [file join $root tests cases garbled_brace.tcl]
} -returnCodes error -match glob -result {quad_fit: *garbled_brace.tcl does not read*}

test quad_fit-read-made {a whole fit reads} -body {
    lindex [fit_file "set ::quad_wiring [list $made]\n$rule\n"] 0
} -result 0

test quad_fit-read-no-term {a width without its source terms} -body {
    fit_file "set ::quad_wiring {rows 4 widths {1.0 {gate {per_finger 0.4 per_row 3.0}}}}\n$rule\n"
} -result {1 {quad_fit: PATH has no number for source per_finger at 1.0 um}}

test quad_fit-read-garbled-width {a width that is no number} -body {
    fit_file "set ::quad_wiring {rows 4 widths {wide {}}}\n$rule\n"
} -result {1 {quad_fit: PATH has 'wide' among its widths}}

test quad_fit-read-no-rows {a fit that names no rows} -body {
    fit_file "set ::quad_wiring {widths {}}\n$rule\n"
} -result {1 {quad_fit: PATH names no rows}}

test quad_fit-read-no-rule {a fit without its interpolation proc} -body {
    fit_file "set ::quad_wiring [list $made]\n"
} -result {1 {quad_fit: PATH defines no quad_wiring_at}}

# Committed fit, read in an interpreter of its own as the sizing sources it
proc committed {script} {
    set child [interp create -safe]
    try {
        $child eval [join [read_lines $quad_fit::target] \n]
        return [$child eval $script]
    } finally {
        interp delete $child
    }
}

test quad_fit-committed-first-line {the committed fit names its generator} -body {
    lindex [read_lines $quad_fit::target] 0
} -result {# Generated by make devices (tools/quad_fit.tcl); do not edit}

test quad_fit-committed-points {the committed fit is of the quads the generator lists} -body {
    set fit [quad_fit::read_fit $quad_fit::target]
    expr {[dict keys [dict get $fit points]] eq
        [lmap geometry $quad_fit::geometries {quad_fit::name $geometry}]}
} -result 1

test quad_fit-committed-rule {the committed rule is the generator's} -body {
    expr {[committed {info body ::quad_wiring_at}] eq [info body quad_fit::wiring_at]
        && [committed {info args ::quad_wiring_at}] eq [info args quad_fit::wiring_at]}
} -result 1

test quad_fit-committed-fitted-width {at a fitted width the rule gives that width's fit} -body {
    set fit [quad_fit::read_fit $quad_fit::target]
    set misses {}
    dict for {width figures} [dict get $fit widths] {
        set result [committed [list quad_wiring_at $width 32 4]]
        foreach figure {gate source} {
            set expected [quad_fit::predict [dict get $figures $figure] 32 4]
            if {abs([dict get $result $figure] - $expected) > 1e-9} {
                lappend misses "$width $figure"
            }
        }
    }
    set misses
} -result {}

test quad_fit-holdout-unused {the holdout is not a fitted quad} -body {
    set fit [quad_fit::read_fit $quad_fit::target]
    expr {[quad_fit::name $quad_fit::holdout] in [dict keys [dict get $fit points]]}
} -result 0

test quad_fit-holdout-between {the holdout's width lies strictly between fitted widths} -body {
    set fit [quad_fit::read_fit $quad_fit::target]
    set widths [lsort -real [dict keys [dict get $fit widths]]]
    set width [lindex $quad_fit::holdout 0]
    list [expr {$width in $widths}] [expr {$width > [lindex $widths 0]}] \
        [expr {$width < [lindex $widths end]}]
} -result {0 1 1}

# Holdout, drawn and extracted once, against the committed rule
proc holdout {} {
    global holdout_point
    if {![info exists holdout_point]} {
        set holdout_point [lindex [quad_fit::run [list $quad_fit::holdout] quad_fit_holdout] 0]
    }
    return $holdout_point
}

proc holdout_judge {figure} {
    set point [holdout]
    set predicted [committed [list quad_wiring_at [lindex $quad_fit::holdout 0] \
        [dict get $point fingers] [dict get $point rows]]]
    quad_fit::judge "[dict get $point name] $figure" [dict get $point $figure] \
        [dict get $predicted $figure] $quad_fit::tolerance
}

test quad_fit-holdout-gate {gate-net wiring of the holdout against the fit} -body {
    holdout_judge gate
} -result {}

test quad_fit-holdout-source {source-net wiring of the holdout against the fit} -body {
    holdout_judge source
} -result {}

cleanupTests
