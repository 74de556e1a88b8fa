# Cross-quad wiring fit: its parts on known numbers, the committed fit, the
# held-out quads against it, and its delay against the quad bench

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools quad_fit.tcl]
source [file join $root tests lib spice.tcl]

proc read_lines {path} {
    return [split [string trimright [quad_fit::read_text $path] \n] \n]
}

proc scratch {} {
    return [exec mktemp -d]
}

proc rounded {result {digits 6}} {
    dict map {figure value} $result {format %.${digits}f $value}
}

# Names and counts
test quad_fit-name {a name from length and width in nm and fingers a unit} -body {
    list [quad_fit::name {0.25 1.0 2}] [quad_fit::name {0.15 0.63 9}]
} -result {quad_fit_l250_w1000_f2 quad_fit_l150_w0630_f9}

test quad_fit-name-neighbours {lengths and widths 5 nm apart keep names of their own} -body {
    list [expr {[quad_fit::name {0.15 0.63 4}] ne [quad_fit::name {0.155 0.63 4}]}] \
        [expr {[quad_fit::name {0.15 0.625 4}] ne [quad_fit::name {0.15 0.63 4}]}]
} -result {1 1}

test quad_fit-counts {gate fingers of one input, a device's width and the parity} -body {
    list [quad_fit::gate_fingers {0.25 1.0 3}] [format %.2f [quad_fit::device_width {0.15 0.63 9}]] \
        [quad_fit::parity 3] [quad_fit::parity 4]
} -result {24 22.68 odd even}

test quad_fit-cuts {the drawer's contacts a region on each side of two steps} -body {
    lmap width {0.63 1.305 1.31 1.985 1.99} {quad_fit::cuts $width}
} -result {2 2 4 4 6}

# Fitted quads and holdouts
test quad_fit-geometries {every fitted width and count whose device is 8 to 24 um} -body {
    set geometries [quad_fit::geometries]
    set outside {}
    foreach geometry $geometries {
        set device [quad_fit::device_width $geometry]
        if {$device < 8 - 1e-9 || $device > 24 + 1e-9} {lappend outside $geometry}
    }
    list [llength $geometries] $outside \
        [expr {{0.15 1.0 2} in $geometries}] [expr {{0.25 6.0 1} in $geometries}] \
        [expr {{0.25 0.63 3} in $geometries}] [expr {{0.25 6.0 2} in $geometries}]
} -result {62 {} 1 1 0 0}

test quad_fit-cover {the fitted quads hold every corner of the band} -body {
    quad_fit::check_cover [quad_fit::geometries]
} -result {}

foreach {number corner} {1 {0.25 0.63 9} 2 {0.15 6.0 1} 3 {0.25 3.0 2} 4 {0.15 0.63 8}} {
    test quad_fit-cover-$number "without the corner $corner the fit is refused" -body {
        set geometries [lsearch -all -inline -not -exact [quad_fit::geometries] $corner]
        quad_fit::check_cover $geometries
    } -returnCodes error -match glob -result "quad_fit: no fitted quad at the * corner $corner of the band*"
}

test quad_fit-holdouts-unfitted {no holdout is fitted, and none has a fitted width} -body {
    set found {}
    foreach holdout $quad_fit::holdouts {
        if {$holdout in [quad_fit::geometries]
                || [lindex $holdout 1] in $quad_fit::fitted_widths} {
            lappend found $holdout
        }
    }
    list [llength $quad_fit::holdouts] $found
} -result {6 {}}

test quad_fit-holdouts-kinds {holdouts of an unfitted length, both parities and unfitted contacts} -body {
    set fitted_cuts [lsort -unique [lmap g [quad_fit::geometries] {quad_fit::cuts [lindex $g 1]}]]
    set lengths 0
    set parities {}
    set cuts {}
    foreach holdout $quad_fit::holdouts {
        lassign $holdout length width fingers
        if {$length ni $quad_fit::lengths} {incr lengths}
        lappend parities [quad_fit::parity $fingers]
        set count [quad_fit::cuts $width]
        if {$count ni $fitted_cuts} {lappend cuts $count}
    }
    list [expr {$lengths >= 1}] [lsort -unique $parities] [lsort -integer $cuts]
} -result {1 {even odd} {10 12}}

test quad_fit-cut-steps {the steps give the drawer's count at every grid width of the range} -body {
    set steps [quad_fit::cut_steps]
    set misses {}
    for {set nm 630} {$nm <= 6000} {incr nm 5} {
        set width [expr {$nm / 1000.0}]
        if {[quad_fit_rule::cuts_at $width $steps] != [quad_fit::cuts $width]} {
            lappend misses $width
        }
    }
    list [lindex $steps 0] $misses
} -result {{630 2} {}}

# Schematics
test quad_fit-schematic-even {even fingers end each row on its pair's source} -body {
    set directory [scratch]
    set name [quad_fit::write_cell {0.25 1.0 2} $directory]
    set lines [read_lines [file join $directory $name.spice]]
    file delete -force $directory
    lrange $lines 2 end
} -result {{XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=8} {XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=8} {XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=8} {XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=8} {XDUMMYSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=4} {XDUMMYSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 m=4} .ends}

test quad_fit-schematic-odd {odd fingers end each row on its outer unit's drain} -body {
    set directory [scratch]
    set name [quad_fit::write_cell {0.15 2.0 3} $directory]
    set lines [read_lines [file join $directory $name.spice]]
    set dict [read_lines [file join $directory $name.tcl]]
    file delete -force $directory
    list [lsearch -all -inline -glob $lines XDUMMY*] [lsearch -inline -glob $lines XA*] \
        [lsearch -inline -glob $dict {l *}] [lsearch -inline -glob $dict fingers*]
} -result {{{XDUMMYDA vss vss da vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 m=2} {XDUMMYDB vss vss db vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 m=2} {XDUMMYDC vss vss dc vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 m=2} {XDUMMYDD vss vss dd vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 m=2}} {XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 m=12} {l          0.15} {fingers    3}}

test quad_fit-schematic-two-dummies {two dummies an end} -body {
    set directory [scratch]
    set name [quad_fit::write_cell {0.25 0.63 4} $directory 2]
    set lines [read_lines [file join $directory $name.spice]]
    file delete -force $directory
    lsearch -all -inline -glob $lines XDUMMY*
} -result {{XDUMMYSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.25 m=8} {XDUMMYSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.25 m=8}}

test quad_fit-schematic-no-dummies {no dummies, no dummy devices} -body {
    set directory [scratch]
    set name [quad_fit::write_cell {0.25 1.0 3} $directory 0]
    set lines [read_lines [file join $directory $name.spice]]
    file delete -force $directory
    lsearch -all -inline -glob $lines XDUMMY*
} -result {}

# Least squares
proc made_rows {coefficients points} {
    set rows {}
    set values {}
    foreach point $points {
        lappend rows $point
        set sum 0.0
        foreach c $coefficients x $point {set sum [expr {$sum + $c * $x}]}
        lappend values $sum
    }
    return [list $rows $values]
}

test quad_fit-least-exact {points on a plane give back its terms, in both orders} -body {
    lassign [made_rows {0.5 -2.0 3.0} {{1 0 1} {2 1 1} {3 5 1} {4 2 1} {0.5 9 1}}] rows values
    list [lmap c [quad_fit::least_squares $rows $values {a b c}] {format %.6f $c}] \
        [lmap c [quad_fit::least_squares [lreverse $rows] [lreverse $values] {a b c}] {format %.6f $c}]
} -result {{0.500000 -2.000000 3.000000} {0.500000 -2.000000 3.000000}}

test quad_fit-least-squares {four values on one constant give their mean} -body {
    format %.6f [lindex [quad_fit::least_squares {1 1 1 1} {1.0 2.0 3.0 4.0} {1}] 0]
} -result 2.500000

test quad_fit-least-scales {terms a thousand times apart in size} -body {
    lassign [made_rows {2e-3 5.0} {{1000 1} {2000 1} {5000 1}}] rows values
    lmap c [quad_fit::least_squares $rows $values {big small}] {format %.6f $c}
} -result {0.002000 5.000000}

test quad_fit-least-dependent {a term that the others make up} -body {
    quad_fit::least_squares {{1 2} {2 4} {3 6}} {1.0 2.0 3.0} {a b}
} -returnCodes error -result {quad_fit: the points cannot part the term b from the others}

test quad_fit-least-few {fewer points than terms} -body {
    quad_fit::least_squares {{1 2 3} {2 1 0}} {1.0 2.0} {a b c}
} -returnCodes error -result {quad_fit: 2 points for 3 terms (a, b, c)}

test quad_fit-least-zero {a term that is zero at every point} -body {
    quad_fit::least_squares {{1 0} {2 0} {3 0}} {1.0 2.0 3.0} {a b}
} -returnCodes error -result {quad_fit: the term b is zero at every point}

# Fits by family, on points made from known coefficients
set made_terms {
    0.15 {
        even {gate {0.8 -0.05 0.07 3.1 0.3 -0.01} source {3.8 0.4 0.6 4.4 2.8 -0.04}
            delay {0.4 1.0 0.36 0.3 0.7}}
        odd {gate {0.9 -0.07 0.08 3.2 0.4 -0.03} source {4.0 0.6 0.65 6.2 2.0 -0.1}
            delay {0.3 1.2 0.36 0.7 -0.1}}
    }
    0.25 {
        even {gate {1.0 -0.04 0.1 3.2 0.36 -0.01} source {3.9 0.2 0.5 4.0 3.1 -0.1}
            delay {0.6 1.7 0.14 0.6 -0.3}}
        odd {gate {1.1 -0.03 0.11 3.1 0.38 -0.04} source {4.0 0.45 0.6 6.1 2.2 -0.15}
            delay {0.85 0.43 0.42 0.1 2.1}}
    }
}

proc made_points {terms} {
    set points {}
    foreach geometry [quad_fit::geometries] {
        lassign $geometry length width fingers
        set cuts [quad_fit::cuts $width]
        set point [dict create name [quad_fit::name $geometry] l [expr {double($length)}] \
            w [expr {double($width)}] f $fingers device [quad_fit::device_width $geometry] cuts $cuts]
        foreach figure {gate source delay} {
            dict set point $figure [quad_fit_rule::predict \
                [dict get $terms [expr {double($length)}] [quad_fit::parity $fingers] $figure] \
                $figure $width $fingers $cuts]
        }
        dict set point gate_inn [expr {[dict get $point gate] + 0.1}]
        dict set point gate_coupling 1.0
        dict set point delay_inp [expr {[dict get $point delay] - 0.2}]
        dict set point delay_inn [expr {[dict get $point delay] + 0.2}]
        lappend points $point
    }
    return $points
}

proc terms_of {fits} {
    set result {}
    dict for {length parities} $fits {
        dict for {parity figures} $parities {
            dict for {figure coefficients} $figures {
                lappend result [lmap c $coefficients {format %.6f $c}]
            }
        }
    }
    return $result
}

set made_points [made_points $made_terms]

test quad_fit-families {each length and parity on its own points, whichever order} -body {
    set expected [terms_of $made_terms]
    list [expr {[terms_of [quad_fit::fit_families $made_points]] eq $expected}] \
        [expr {[terms_of [quad_fit::fit_families [lreverse $made_points]]] eq $expected}] \
        [dict keys [quad_fit::fit_families $made_points]]
} -result {1 1 {0.15 0.25}}

test quad_fit-families-one-width {a family drawn at one width cannot part its width terms} -body {
    set points [lsearch -all -inline -regexp $made_points {w 1\.0 }]
    quad_fit::fit_families $points
} -returnCodes error -match glob -result {quad_fit: gate at 0.15 um, even fingers: *}

test quad_fit-spread {the larger gap between the inputs, in both orders} -body {
    set small {delay_inp 5.0 delay_inn 5.1}
    set large {delay_inp 6.3 delay_inn 6.0}
    list [format %.3f [quad_fit::spread [list $small $large] delay_inp delay_inn]] \
        [format %.3f [quad_fit::spread [list $large $small] delay_inp delay_inn]]
} -result {0.300 0.300}

test quad_fit-residual-span {the larger residual of two, in both orders} -body {
    set fits [quad_fit::fit_families $made_points]
    set near [lindex $made_points 0]
    dict set near gate [expr {[dict get $near gate] / 0.99}]
    set far [lindex $made_points 1]
    dict set far gate [expr {[dict get $far gate] / 1.03}]
    list [quad_fit::residual_span [list $near $far] $fits gate] \
        [quad_fit::residual_span [list $far $near] $fits gate]
} -result {3.0 3.0}

# The rule, on the made-up fit
set made_fit [dict create device nfet_01v8_lvt units 4 rows 4 width_range {0.63 6.0} device_range {8 24} \
    cut_steps [quad_fit::cut_steps] families $made_terms]

test quad_fit-at-fitted {at a fitted length, that length's terms for the parity} -body {
    # 0.25 um, 1.0 um, 2 fingers, 2 contacts: gate 1.0 * 2 - 0.04 * 2 + 0.1 * 4 + 3.2
    # + 0.36 - 0.02, source 7.8 + 0.4 + 2.0 + 4.0 + 3.1 - 0.2, delay 2.4 + 3.4 + 0.14 + 1.2 - 0.3
    rounded [quad_fit_rule::at nfet_01v8_lvt 0.25 1.0 2 4 4 $made_fit]
} -result {gate 5.860000 source 17.100000 delay 6.840000}

test quad_fit-at-parity {three fingers take the odd family} -body {
    # 0.25 um, 1.0 um, 3 fingers, 2 contacts, odd: gate 3.3 - 0.09 + 0.66 + 3.1 + 0.38 - 0.08
    rounded [dict filter [quad_fit_rule::at nfet_01v8_lvt 0.25 1.0 3 4 4 $made_fit] key gate]
} -result {gate 7.270000}

test quad_fit-at-between {halfway between the fitted lengths, the mean of both} -body {
    # 0.15 um even at 1.0 um, 2 fingers: gate 1.6 - 0.1 + 0.28 + 3.1 + 0.3 - 0.02 = 5.16,
    # and 5.86 at 0.25 um
    rounded [dict filter [quad_fit_rule::at nfet_01v8_lvt 0.2 1.0 2 4 4 $made_fit] key gate]
} -result {gate 5.510000}

test quad_fit-at-quarter {a quarter of the way from 0.15 to 0.25 um} -body {
    rounded [dict filter [quad_fit_rule::at nfet_01v8_lvt 0.175 1.0 2 4 4 $made_fit] key gate]
} -result {gate 5.335000}

test quad_fit-at-contacts {the contact count on each side of a step} -body {
    # 1.305 um holds 2 contacts and 1.31 um 4: gate at 0.25 um, 2 fingers,
    # 1.0 * 2 - 0.04 * 2 * w + 0.1 * 2 * n + 3.2 + 0.36 * w - 0.01 * n,
    # 5.9454 and 6.3268
    list [rounded [dict filter [quad_fit_rule::at nfet_01v8_lvt 0.25 1.305 2 4 4 $made_fit] key gate]] \
        [rounded [dict filter [quad_fit_rule::at nfet_01v8_lvt 0.25 1.31 2 4 4 $made_fit] key gate]]
} -result {{gate 5.945400} {gate 6.326800}}

foreach {number arguments reason} {
    0 {nfet_01v8 0.25 1.0 2 4 4} {the fit covers nfet_01v8_lvt, not 'nfet_01v8'}
    1 {nfet_01v8_lvt 0.145 1.0 2 4 4} {0.145 um long is outside the fitted 0.15 to 0.25 um}
    2 {nfet_01v8_lvt 0.255 1.0 2 4 4} {0.255 um long is outside the fitted 0.15 to 0.25 um}
    3 {nfet_01v8_lvt 0.25 0.625 4 4 4} {0.625 um a finger is outside the fitted 0.63 to 6.0 um}
    4 {nfet_01v8_lvt 0.25 6.005 1 4 4} {6.005 um a finger is outside the fitted 0.63 to 6.0 um}
    5 {nfet_01v8_lvt 0.25 0.995 2 4 4} {a device of 7.96 um is outside the fitted 8 to 24 um}
    6 {nfet_01v8_lvt 0.25 1.005 6 4 4} {a device of 24.12 um is outside the fitted 8 to 24 um}
    7 {nfet_01v8_lvt 0.25 1.0 2 2 4} {the fit covers 4 units, not '2'}
    8 {nfet_01v8_lvt 0.25 1.0 2 4 8} {the fit covers 4 rows, not '8'}
    9 {nfet_01v8_lvt 0.25 1.5um 2 4 4} {width '1.5um' is not a number}
    10 {nfet_01v8_lvt 0.25 1.502 2 4 4} {width 1.502 um is off the 5 nm grid}
    11 {nfet_01v8_lvt 0.152 1.0 2 4 4} {length 0.152 um is off the 5 nm grid}
    12 {nfet_01v8_lvt 0.25 1.0 0 4 4} {'0' is not a count of fingers a unit}
    13 {nfet_01v8_lvt 0.25 1.0 2.5 4 4} {'2.5' is not a count of fingers a unit}
    14 {nfet_01v8_lvt long 1.0 2 4 4} {length 'long' is not a number}
} {
    test quad_fit-at-refused-$number "refused: $reason" -body {
        quad_fit_rule::at {*}$arguments $made_fit
    } -returnCodes error -result "quad_wiring: $reason"
}

test quad_fit-at-inside {just inside each bound} -body {
    lmap arguments {{0.15 1.0 2 4 4} {0.25 0.63 4 4 4} {0.25 6.0 1 4 4} {0.25 1.0 2 4 4}
            {0.25 1.0 6 4 4}} {
        catch {quad_fit_rule::at nfet_01v8_lvt {*}$arguments $made_fit}
    }
} -result {0 0 0 0 0}

test quad_fit-at-no-family {a length whose fit has no odd family} -body {
    set fit $made_fit
    dict unset fit families 0.25 odd
    quad_fit_rule::at nfet_01v8_lvt 0.2 1.0 3 4 4 $fit
} -returnCodes error -result {quad_wiring: no gate fit for odd fingers at 0.25 um}

test quad_fit-cuts-below {a width under the first contact step} -body {
    quad_fit_rule::cuts_at 0.5 {{630 2} {1310 4}}
} -returnCodes error -result {quad_wiring: no contact count at 0.5 um}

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

test quad_fit-judge-past-high {10.1 % over the measured figure, in ps} -body {
    quad_fit::judge delay 100.0 110.1 0.10 ps
} -result {delay measured 100.000 ps, fitted 110.100 ps, +10.1 %, past 10 %}

test quad_fit-judge-zero {no wiring at all is not within anything} -body {
    quad_fit::judge gate 0.0 0.0 0.10
} -result {gate measured 0.000 fF, which is none}

test quad_fit-judge-garbled {a figure that is no number} -body {
    quad_fit::judge gate {} 1.0 0.10
} -result {gate has no number to judge (measured '', fitted '1.0')}

# Writing and reading a fit
proc rule_text {} {
    set lines [list "namespace eval ::quad_fit_rule {}"]
    foreach name $quad_fit::rule_procs {
        lappend lines [quad_fit::proc_text $name]
    }
    lappend lines {proc ::quad_wiring_at {args} {tailcall ::quad_fit_rule::at {*}$args}}
    return [join $lines \n]
}

test quad_fit-write {a written fit reads back and its rule gives the fit} -body {
    set fits [quad_fit::fit_families $made_points]
    set directory [scratch]
    set path [file join $directory fit.tcl]
    quad_fit::write_fit $path $made_points $fits [quad_fit::cut_steps]
    set fit [quad_fit::read_fit $path]
    set child [interp create -safe]
    $child eval [quad_fit::read_text $path]
    set result [rounded [$child eval {quad_wiring_at nfet_01v8_lvt 0.25 1.0 2 4 4}] 4]
    interp delete $child
    set first [lindex [read_lines $path] 0]
    file delete -force $directory
    list $first [dict keys [dict get $fit families]] $result
} -result {{# Generated by make devices (tools/quad_fit.tcl); do not edit} {0.15 0.25} {gate 5.8600 source 17.1000 delay 6.8400}}

proc fit_file {text} {
    set directory [scratch]
    set path [file join $directory fit.tcl]
    quad_fit::write_text $path $text
    set status [catch {quad_fit::read_fit $path} message]
    file delete -force $directory
    list $status [string map [list $path PATH] $message]
}

test quad_fit-read-missing {a fit file that does not exist} -body {
    quad_fit::read_fit [file join $root tests cases wiring_no_such_fit.tcl]
} -returnCodes error -match glob -result {quad_fit: no fit at *; make devices writes it}

test quad_fit-read-garbled {a file that is no fit} -body {
    quad_fit::read_fit [file join $root tests cases garbled_brace.tcl]
} -returnCodes error -match glob -result {quad_fit: *garbled_brace.tcl does not read*}

test quad_fit-read-made {a whole fit reads} -body {
    lassign [fit_file "set ::quad_wiring [list $made_fit]\n[rule_text]\n"] status fit
    list $status [dict keys $fit] [dict keys [dict get $fit families]]
} -result {0 {device units rows width_range device_range cut_steps families} {0.15 0.25}}

test quad_fit-read-short-terms {a family with a term missing} -body {
    set fit $made_fit
    dict set fit families 0.25 odd delay {0.85 0.43 0.42 0.1}
    fit_file "set ::quad_wiring [list $fit]\n[rule_text]\n"
} -result {1 {quad_fit: PATH has no 5 numbers for delay, odd fingers at 0.25 um}}

test quad_fit-read-garbled-term {a term that is no number} -body {
    set fit $made_fit
    dict set fit families 0.15 even gate {0.8 -0.05 x 3.1 0.3 -0.01}
    fit_file "set ::quad_wiring [list $fit]\n[rule_text]\n"
} -result {1 {quad_fit: PATH has no 6 numbers for gate, even fingers at 0.15 um}}

test quad_fit-read-garbled-length {a length that is no number} -body {
    set fit $made_fit
    dict set fit families long [dict get $made_fit families 0.25]
    fit_file "set ::quad_wiring [list $fit]\n[rule_text]\n"
} -result {1 {quad_fit: PATH has 'long' among its lengths}}

test quad_fit-read-no-steps {a fit without its contact steps} -body {
    fit_file "set ::quad_wiring [list [dict remove $made_fit cut_steps]]\n[rule_text]\n"
} -result {1 {quad_fit: PATH has no contact steps}}

test quad_fit-read-no-device {a fit that names no device} -body {
    fit_file "set ::quad_wiring [list [dict remove $made_fit device]]\n[rule_text]\n"
} -result {1 {quad_fit: PATH names no device}}

test quad_fit-read-no-units {a fit that names no count of units} -body {
    fit_file "set ::quad_wiring [list [dict remove $made_fit units]]\n[rule_text]\n"
} -result {1 {quad_fit: PATH names no count of units}}

test quad_fit-read-one-range {a width range of one number} -body {
    fit_file "set ::quad_wiring [list [dict replace $made_fit width_range 0.63]]\n[rule_text]\n"
} -result {1 {quad_fit: PATH has no width_range of two numbers}}

test quad_fit-read-no-rule {a fit without its rule} -body {
    fit_file "set ::quad_wiring [list $made_fit]\n"
} -result {1 {quad_fit: PATH defines no quad_wiring_at}}

# The committed fit, read in an interpreter of its own as the sizing sources it
proc committed {script} {
    set child [interp create -safe]
    try {
        $child eval [quad_fit::read_text $quad_fit::target]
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
    expr {[dict keys [dict get $fit points]] eq [lmap g [quad_fit::geometries] {quad_fit::name $g}]}
} -result 1

test quad_fit-committed-rule {the committed rule is the generator's} -body {
    lmap name $quad_fit::rule_procs {
        expr {[committed [list info body $name]] eq [info body $name]
            && [committed [list info args $name]] eq [info args $name]}
    }
} -result {1 1 1 1}

test quad_fit-committed-ranges {the committed ranges and steps are the generator's} -body {
    set fit [quad_fit::read_fit $quad_fit::target]
    list [expr {[dict get $fit width_range] eq $quad_fit::width_range}] \
        [expr {[dict get $fit device_range] eq $quad_fit::device_range}] \
        [expr {[dict get $fit cut_steps] eq [quad_fit::cut_steps]}] \
        [dict get $fit units] [dict get $fit rows] [dict keys [dict get $fit families]]
} -result {1 1 1 4 4 {0.15 0.25}}

test quad_fit-committed-residuals {the rule gives each point its measured figure less its residual} -body {
    set fit [quad_fit::read_fit $quad_fit::target]
    set misses {}
    dict for {name point} [dict get $fit points] {
        set result [committed [list quad_wiring_at nfet_01v8_lvt [dict get $point l] [dict get $point w] \
            [dict get $point f] 4 4]]
        foreach figure {gate source delay} {
            set fitted [expr {[dict get $point $figure] - [dict get $point ${figure}_residual]}]
            if {abs([dict get $result $figure] - $fitted) > 2e-3} {
                lappend misses "$name $figure"
            }
        }
    }
    set misses
} -result {}

# Holdouts and the quad bench's own point, drawn, extracted and run once
namespace eval quad_fit_test {
    variable bench_geometry {0.25 1.0 2}
    variable points {}
}

proc quad_fit_test::points {} {
    variable points
    variable bench_geometry
    if {$points eq ""} {
        set points [quad_fit::run [concat $quad_fit::holdouts [list $bench_geometry]] \
            quad_fit_holdout]
    }
    return $points
}

proc quad_fit_test::point {name} {
    foreach point [points] {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    error "no point $name"
}

proc quad_fit_test::judge {geometry figure} {
    set point [point [quad_fit::name $geometry]]
    set fitted [committed [list quad_wiring_at nfet_01v8_lvt {*}$geometry 4 4]]
    quad_fit::judge "[dict get $point name] $figure" [dict get $point $figure] \
        [dict get $fitted $figure] $quad_fit::tolerance [expr {$figure eq "delay" ? "ps" : "fF"}]
}

foreach holdout $quad_fit::holdouts {
    foreach figure {gate source delay} {
        test quad_fit-holdout-[string range [quad_fit::name $holdout] 9 end]-$figure \
            "$figure of the holdout [quad_fit::name $holdout] against the fit" -body {
            quad_fit_test::judge $holdout $figure
        } -result {}
    }
}

# The fit's delay against the quad bench and its post on the same extracted
# netlist: the fitted point of the cross_quad test cell's geometry, renamed
# to cross_quad, in the bench's deck at its row's conditions
proc quad_fit_test::bench_delays {} {
    variable bench_geometry
    global root
    set name [quad_fit::name $bench_geometry]
    points
    set work [scratch]
    try {
        set text [quad_fit::read_text [file join $root build extracted $name.spice]]
        set renamed [regsub -all -nocase "(\\.subckt\\s+)$name\\M" $text {\1cross_quad}]
        if {$renamed eq $text} {
            error "no subcircuit $name in its extracted netlist"
        }
        set netlist [file join $work cross_quad.spice]
        quad_fit::write_text $netlist $renamed
        set deck [spice::deck "quad bench on $name" [list $netlist] \
            [spice::body [file join $root benches primitives quad.sp]] tt 1.8 \
            [spice::row_params $root quad]]
        set result [spice::run [file join $work bench] $deck]
        if {[dict get $result status] != 0} {
            error "the quad bench failed: [dict get $result log]"
        }
        set here [pwd]
        cd $root
        try {
            set output [exec env SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=[file join $work bench] \
                tclsh benches/lib/gate_delay.tcl cross_quad xdut3 inp=cinp inn=cinn 2>@1]
        } finally {
            cd $here
        }
        return [spice::figures [dict create status 0 log $output] gate_delay_ps 2]
    } finally {
        file delete -force $work
    }
}

test quad_fit-bench-delay {the fit's delays of inp and inn are the quad bench's within 1 %} -body {
    set point [quad_fit_test::point [quad_fit::name $quad_fit_test::bench_geometry]]
    lassign [quad_fit_test::bench_delays] inp inn
    list [spice::within [dict get $point delay_inp] $inp 0.01] \
        [spice::within [dict get $point delay_inn] $inn 0.01]
} -result {ok ok}

test quad_fit-bench-committed {the committed point of that geometry is this run's within 1 %} -body {
    set name [quad_fit::name $quad_fit_test::bench_geometry]
    set fit [quad_fit::read_fit $quad_fit::target]
    set point [quad_fit_test::point $name]
    lmap figure {gate source delay} {
        spice::within [dict get $fit points $name $figure] [dict get $point $figure] 0.01
    }
} -result {ok ok ok}

cleanupTests
