# Cross-quad wiring capacitance against finger width, fingers and rows, for
# the block's sizing
#   tclsh tools/quad_fit.tcl    (make devices) writes blocks/gilbert_pd/quad_wiring.tcl

source [file join [file dirname [file normalize [info script]]] wiring.tcl]

namespace eval quad_fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build quad_fit]
    variable target [file join $root blocks gilbert_pd quad_wiring.tcl]

    variable device nfet_01v8_lvt
    variable model sky130_fd_pr__nfet_01v8_lvt
    variable length 0.25
    variable dummies 1
    variable pins {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn
        A.s sa B.s sa C.s sb D.s sb b vss}

    # Patterns by units a device and rows. Only four-row quads in ABBA rows
    # are fitted: eight rows are drawn without the gate crossover, and
    # ABBAABBA rows carry more gate wiring a finger.
    variable patterns {
        m4_r4 {ABBA DCCD CDDC BAAB}
    }

    # Fitted quads: finger width (um), fingers a unit, units a device, rows.
    # The widths stand on both sides of each width where the drawer adds
    # contacts to a region (0.63, 1.31 and 1.99 um), because the wiring
    # steps there and no interpolation may cross a step.
    variable geometries {
        {0.5 4 4 4}   {0.5 8 4 4}   {0.5 12 4 4}
        {0.625 4 4 4} {0.625 6 4 4} {0.625 8 4 4}
        {0.63 4 4 4}  {0.63 6 4 4}  {0.63 8 4 4}
        {1.0 2 4 4}   {1.0 4 4 4}   {1.0 6 4 4}
        {1.305 2 4 4} {1.305 4 4 4} {1.305 6 4 4}
        {1.31 2 4 4}  {1.31 4 4 4}  {1.31 6 4 4}
        {1.985 2 4 4} {1.985 4 4 4} {1.985 6 4 4}
        {1.99 2 4 4}  {1.99 4 4 4}  {1.99 6 4 4}
        {2.0 2 4 4}   {2.0 4 4 4}   {2.0 6 4 4}
    }
    variable least_fingers 3

    # the block's devices, in um of gate width
    variable device_range {8 24}

    # Checked against the fit by tests/quad_fit.test and never fitted
    variable holdout {1.5 2 4 4}
    variable tolerance 0.10
}

proc quad_fit::fail {message} {
    return -code error -errorcode {QUAD_FIT} "quad_fit: $message"
}

proc quad_fit::name {geometry} {
    lassign $geometry width fingers multiplier rows
    return [format quad_fit_w%04d_f%d_m%d_r%d [expr {round($width * 1000)}] \
        $fingers $multiplier $rows]
}

proc quad_fit::pattern {geometry} {
    variable patterns
    lassign $geometry width fingers multiplier rows
    set key m${multiplier}_r$rows
    if {![dict exists $patterns $key]} {
        fail "no pattern of $multiplier units a device in $rows rows\
            (known: [dict keys $patterns])"
    }
    return [dict get $patterns $key]
}

# The fit's two counts: the gate fingers one input drives (those of A and
# D) and the rows of the pattern
proc quad_fit::counts {geometry} {
    lassign $geometry width fingers multiplier rows
    return [list [expr {2 * $fingers * $multiplier}] [llength [pattern $geometry]]]
}

# At least three finger counts a width, so that no width's line rests on
# two points alone
proc quad_fit::check_geometries {geometries least} {
    set counts [dict create]
    foreach geometry $geometries {
        lassign $geometry width fingers
        dict lappend counts [expr {double($width)}] $fingers
    }
    dict for {width list} $counts {
        set distinct [llength [lsort -unique -integer $list]]
        if {$distinct < $least} {
            fail "$width um has $distinct finger counts, not the $least a width needs"
        }
    }
    return [lsort -real [dict keys $counts]]
}

# Width of one device in um: every finger of every unit
proc quad_fit::device_width {geometry} {
    lassign $geometry width fingers multiplier
    return [expr {$width * $fingers * $multiplier}]
}

# The drawer's contacts of a region at a width, from lib/kindred: cuts in a
# region that feeds two fingers and in one that feeds one
proc quad_fit::contacts {width} {
    variable root
    if {[info commands ::kindred::region_cuts] eq ""} {
        namespace eval ::kindred {}
        foreach part {rules row} {
            uplevel #0 [list source [file join $root lib kindred $part.tcl]]
        }
    }
    set nm [expr {round($width * 1000)}]
    return [list [::kindred::region_cuts $nm 2] [::kindred::region_cuts $nm 1]]
}

# Every grid width strictly between two neighbouring fitted widths must
# draw the contacts of both, so that interpolating between them crosses no
# step. Returns the widths where the contacts change.
proc quad_fit::check_steps {widths {layout quad_fit::contacts}} {
    set steps {}
    foreach low [lrange $widths 0 end-1] high [lrange $widths 1 end] {
        set low_nm [expr {round($low * 1000)}]
        set high_nm [expr {round($high * 1000)}]
        set expected [{*}$layout $low]
        for {set nm [expr {$low_nm + 5}]} {$nm <= $high_nm} {incr nm 5} {
            set width [expr {$nm == $high_nm ? $high : $nm / 1000.0}]
            if {[{*}$layout $width] eq $expected} continue
            if {$nm < $high_nm || $high_nm - $low_nm > 5} {
                fail "the drawer's contacts change between $low and $high um\
                    (at $width um), so the fit needs a width on each side of the step"
            }
            lappend steps $high
        }
    }
    return $steps
}

# Cell dict and schematic in the form of cells/cross_quad.tcl and .spice.
# With an even count of fingers every unit starts and ends on its source,
# so each row ends on its pair's common source, where the end dummies sit.
proc quad_fit::write_cell {geometry directory {dummies ""}} {
    variable device
    variable model
    variable length
    variable pins
    if {$dummies eq ""} {
        set dummies $::quad_fit::dummies
    }
    lassign $geometry width fingers multiplier rows
    if {$fingers % 2} {
        fail "$fingers fingers a unit end a row on a drain, and the schematic puts\
            the end dummies on the common sources, so the count must be even"
    }
    set name [name $geometry]
    set pattern [pattern $geometry]

    set dict [join [list \
        "# Generated by tools/quad_fit.tcl for the cross-quad wiring fit" \
        "name       $name" \
        "primitive  cross_quad" \
        "device     $device" \
        "w          $width" \
        "l          $length" \
        "fingers    $fingers" \
        "multiplier $multiplier" \
        "dummies    $dummies" \
        "pattern    {$pattern}" \
        "guard      ptap" \
        "pins       {[join $pins { }]}" \
        "groups     {quad {A B C D}}"] \n]

    # end dummies: one set at each end of every row of the pair
    set rows_a 0
    set rows_b 0
    foreach row $pattern {
        if {[regexp {[AB]} $row]} {incr rows_a} else {incr rows_b}
    }
    set size "w=$width l=$length"
    set units [expr {$fingers * $multiplier}]
    set lines [list \
        "* $name: generated by tools/quad_fit.tcl, [join $pattern { }]" \
        ".subckt $name da db dc dd inp inn sa sb vss" \
        "XA da inp sa vss $model $size m=$units" \
        "XB db inn sa vss $model $size m=$units" \
        "XC dc inn sb vss $model $size m=$units" \
        "XD dd inp sb vss $model $size m=$units"]
    if {$dummies > 0} {
        lappend lines \
            "XDSA vss vss sa vss $model $size m=[expr {2 * $dummies * $rows_a}]" \
            "XDSB vss vss sb vss $model $size m=[expr {2 * $dummies * $rows_b}]"
    }
    lappend lines .ends

    file mkdir $directory
    write_text [file join $directory $name.tcl] $dict\n
    write_text [file join $directory $name.spice] [join $lines \n]\n
    return $name
}

proc quad_fit::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Draw through tools/build.tcl, as the Makefile's rule for build/mag does
proc quad_fit::draw {name} {
    variable root
    variable work
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $magicrc]} {
        fail "no Magic startup file at $magicrc"
    }
    set log [file join $work $name.build.log]
    set build [file join $root build]
    if {[catch {
        exec env KINDRED_CELL=[file join $work cells $name.tcl] KINDRED_OUT=$build \
            magic -dnull -noconsole -rcfile $magicrc [file join $root tools build.tcl] \
            </dev/null >& $log
    } message]} {
        fail "Magic did not draw $name ($message); see $log"
    }
    if {![file isfile [file join $build mag $name.mag]]} {
        fail "Magic wrote no build/mag/$name.mag; see $log"
    }
}

proc quad_fit::write_config {path names} {
    set cells [join [lmap name $names {format {"%s"} $name}] {, }]
    set lines [list \
        "# Generated by tools/quad_fit.tcl: the cross-quads of the wiring fit" \
        {kind = "analog"} \
        {kit = "sky130"} \
        "" \
        {[library]} \
        "cells = \[$cells\]" \
        {layout = "build/mag/{cell}.mag"} \
        {schematic = "build/quad_fit/cells/{cell}.spice"}]
    # plain net names; the totals equal those of "rc"
    foreach name $names {
        lappend lines "" {[[cell]]} "name = \"$name\"" {parasitics = "c"}
    }
    write_text $path [join $lines \n]\n
}

# signoff resolves the configuration's paths from the project's root
proc quad_fit::extract {config names} {
    variable root
    foreach name $names {
        file delete [file join $root build extracted $name.spice]
    }
    set here [pwd]
    cd $root
    try {
        set status [catch {exec signoff extract $config {*}$names 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        fail "signoff extract failed:\n$output"
    }
    foreach name $names {
        if {![file isfile [file join $root build extracted $name.spice]]} {
            fail "signoff extract wrote no build/extracted/$name.spice:\n$output"
        }
    }
}

# Wiring figures of one extracted quad, in fF
proc quad_fit::measure {name} {
    variable root
    set netlist [wiring::read [file join $root build extracted $name.spice]]
    return [dict create \
        gate [wiring::total $netlist inp] \
        gate_inn [wiring::total $netlist inn] \
        gate_coupling [wiring::between $netlist inp inn] \
        source [expr {[wiring::total $netlist sa] + [wiring::total $netlist sb]}]]
}

# Draw and extract quads. Returns one point a quad: name, width, device
# width, counts and the figures of measure.
proc quad_fit::run {geometries label} {
    variable work
    set names [lmap geometry $geometries {write_cell $geometry [file join $work cells]}]
    foreach name $names {
        draw $name
    }
    set config [file join $work $label.toml]
    write_config $config $names
    extract $config $names
    set points {}
    foreach geometry $geometries name $names {
        lassign [counts $geometry] fingers rows
        lappend points [dict merge \
            [dict create name $name w [expr {double([lindex $geometry 0])}] \
                device [device_width $geometry] fingers $fingers rows $rows] \
            [measure $name]]
    }
    return $points
}

# Least squares of C = per_finger * fingers + per_row * rows, no constant
proc quad_fit::fit {points figure} {
    set xx 0.0
    set xy 0.0
    set yy 0.0
    set xc 0.0
    set yc 0.0
    foreach point $points {
        set x [dict get $point fingers]
        set y [dict get $point rows]
        set c [dict get $point $figure]
        set xx [expr {$xx + $x * $x}]
        set xy [expr {$xy + $x * $y}]
        set yy [expr {$yy + $y * $y}]
        set xc [expr {$xc + $x * $c}]
        set yc [expr {$yc + $y * $c}]
    }
    # rows in proportion to fingers at every point leave the two terms apart
    set determinant [expr {$xx * $yy - $xy * $xy}]
    if {abs($determinant) <= 1e-9 * $xx * $yy} {
        fail "the points hold fingers and rows in one proportion, so the $figure\
            fit cannot tell a finger from a row"
    }
    return [dict create \
        per_finger [expr {($xc * $yy - $yc * $xy) / $determinant}] \
        per_row [expr {($yc * $xx - $xc * $xy) / $determinant}]]
}

# One fit a finger width. Returns width -> figure -> terms.
proc quad_fit::fit_widths {points} {
    set groups [dict create]
    foreach point $points {
        dict lappend groups [expr {double([dict get $point w])}] $point
    }
    set fits [dict create]
    foreach width [lsort -real [dict keys $groups]] {
        foreach figure {gate source} {
            dict set fits $width $figure [fit [dict get $groups $width] $figure]
        }
    }
    return $fits
}

proc quad_fit::predict {fit fingers rows} {
    return [expr {[dict get $fit per_finger] * $fingers + [dict get $fit per_row] * $rows}]
}

# The sizing's rule, written into the generated file as quad_wiring_at:
# both terms of each figure linear in the finger width between the two
# nearest fitted widths. Returns gate and source wiring in fF.
proc quad_fit::wiring_at {width fingers rows {fit ""}} {
    if {$fit eq ""} {
        set fit $::quad_wiring
    }
    set refuse {-code error -errorcode QUAD_WIRING}
    if {![string is double -strict $width]} {
        return {*}$refuse "quad_wiring: width '$width' is not a number"
    }
    set nm [expr {$width * 1000.0}]
    if {abs($nm - round($nm)) > 1e-6 || round($nm) % 5} {
        return {*}$refuse "quad_wiring: $width um is off the 5 nm grid"
    }
    if {![string is entier -strict $fingers] || $fingers < 1} {
        return {*}$refuse "quad_wiring: '$fingers' is not a count of gate fingers"
    }
    set covered [dict get $fit rows]
    if {![string is entier -strict $rows] || $rows ni $covered} {
        return {*}$refuse "quad_wiring: the fit covers $covered rows, not '$rows'"
    }
    set widths [lsort -real [dict keys [dict get $fit widths]]]
    set lowest [lindex $widths 0]
    set highest [lindex $widths end]
    if {$width < $lowest || $width > $highest} {
        return {*}$refuse "quad_wiring: $width um is outside the fitted $lowest to $highest um"
    }

    # nearest fitted widths below and above
    set below $lowest
    set above $highest
    foreach fitted $widths {
        if {$fitted <= $width} {
            set below $fitted
        }
        if {$fitted >= $width} {
            set above $fitted
            break
        }
    }
    set share [expr {$above == $below ? 0.0 : ($width - $below) / ($above - $below)}]

    set result {}
    foreach figure {gate source} {
        set sum 0.0
        foreach {term count} [list per_finger $fingers per_row $rows] {
            set low [dict get $fit widths $below $figure $term]
            set high [dict get $fit widths $above $figure $term]
            set sum [expr {$sum + ($low + $share * ($high - $low)) * $count}]
        }
        dict set result $figure $sum
    }
    return $result
}

# Empty when the figure lies within the tolerance of the fit, else why not
proc quad_fit::judge {figure measured predicted tolerance} {
    if {$measured <= 0} {
        return "$figure measured [format %.3f $measured] fF, which is no wiring"
    }
    set error [expr {($predicted - $measured) / $measured}]
    if {abs($error) <= $tolerance} {
        return ""
    }
    return [format "%s measured %.3f fF, fitted %.3f fF, %+.1f %%, past %.0f %%" \
        $figure $measured $predicted [expr {100 * $error}] [expr {100 * $tolerance}]]
}

# The committed fit, read in an interpreter of its own
proc quad_fit::read_fit {path} {
    if {![file isfile $path]} {
        fail "no fit at $path; make devices writes it"
    }
    set child [interp create -safe]
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {$child eval $text} message]} {
            fail "$path does not read: $message"
        }
        if {[catch {$child eval {set ::quad_wiring}} fit]} {
            fail "$path sets no quad_wiring"
        }
        if {[$child eval {info procs ::quad_wiring_at}] eq ""} {
            fail "$path defines no quad_wiring_at"
        }
    } finally {
        interp delete $child
    }
    if {[catch {dict get $fit rows} rows] || ![llength $rows]} {
        fail "$path names no rows"
    }
    foreach count $rows {
        if {![string is entier -strict $count]} {
            fail "$path has '$count' among its rows"
        }
    }
    if {[catch {dict get $fit widths} widths] || [catch {dict size $widths} size] || !$size} {
        fail "$path has no fitted widths"
    }
    dict for {width figures} $widths {
        if {![string is double -strict $width]} {
            fail "$path has '$width' among its widths"
        }
        foreach figure {gate source} {
            foreach term {per_finger per_row} {
                if {[catch {dict get $figures $figure $term} value]
                        || ![string is double -strict $value]} {
                    fail "$path has no number for $figure $term at $width um"
                }
            }
        }
    }
    return $fit
}

# Largest residual of a figure over the points, in percent of the measured
proc quad_fit::residual_span {points fits figure} {
    set span 0.0
    foreach point $points {
        set measured [dict get $point $figure]
        set predicted [predict [dict get $fits [expr {double([dict get $point w])}] $figure] \
            [dict get $point fingers] [dict get $point rows]]
        set span [expr {max($span, abs($measured - $predicted) / $measured)}]
    }
    return [format %.2f [expr {100 * $span}]]
}

# Greatest gap between the two gate nets over the points, in fF
proc quad_fit::gate_spread {points} {
    set spread 0.0
    foreach point $points {
        set gap [expr {abs([dict get $point gate_inn] - [dict get $point gate])}]
        set spread [expr {max($spread, $gap)}]
    }
    return $spread
}

# A list in prose: "a", "a and b", "a, b and c"
proc quad_fit::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Source text of a proc under another name
proc quad_fit::proc_text {name as} {
    set arguments {}
    foreach argument [info args $name] {
        if {[info default $name $argument value]} {
            lappend arguments [list $argument $value]
        } else {
            lappend arguments $argument
        }
    }
    return [list proc $as $arguments [info body $name]]
}

proc quad_fit::write_fit {path points fits steps} {
    variable length
    variable patterns
    variable device_range
    lassign $device_range least most
    set widths [dict keys $fits]
    set rows [lsort -unique -integer [lmap point $points {dict get $point rows}]]
    set wide [lmap point $points {
        if {[dict get $point device] <= $most + 1e-9} continue
        dict get $point name
    }]
    set lines [list \
        "# Generated by make devices (tools/quad_fit.tcl); do not edit" \
        "# Cross-quad wiring capacitance in fF, nfet_01v8_lvt at l = $length um, for the" \
        "# block's sizing: totals of tools/wiring.tcl on the netlists of signoff extract" \
        "# (parasitics \"c\"). At each finger width the fit is the least-squares line" \
        "#   C = per_finger * fingers + per_row * rows" \
        "# where fingers are the gate fingers one input drives (those of A and D) and" \
        "# rows those of the pattern." \
        "#" \
        "# Only four-row quads in ABBA rows are covered: [dict get $patterns m4_r4]." \
        "# Eight-row quads are drawn without the crossover of the gate nets, on metal2" \
        "# runs, and ABBAABBA rows carry more gate wiring a finger, so the fit holds for" \
        "# neither. Every fitted quad has four rows, so the row term is the fixed wiring" \
        "# of a four-row quad spread over its rows and does not carry to other counts." \
        "#" \
        "# Between fitted widths, per_finger and per_row of each figure are interpolated" \
        "# linearly in the finger width between the two nearest fitted widths; a width" \
        "# outside [lindex $widths 0] to [lindex $widths end] um is refused." \
        "# quad_wiring_at WIDTH FINGERS ROWS returns {gate fF source fF} by that rule." \
        "# The drawer adds contacts to a region at [words $steps] um and the wiring" \
        "# steps there, so a fitted width stands on each side of every step." \
        "#" \
        "# gate is the total of inp. inn differs from it by at most\
            [format %.2f [gate_spread $points]] fF over the points," \
        "# and gate_coupling is the part of each that lies between the two. source is the" \
        "# totals of sa and sb added, as the common-source nodes enter by their sum." \
        "# Residuals are the measured figure minus the fit at the point's own width;" \
        "# they stay within [residual_span $points $fits gate] % on gate and\
            [residual_span $points $fits source] % on source." \
        "# device is the gate width of one device in um."]
    if {[llength $wide]} {
        lappend lines "# The points past the block's $least to $most um a device are there only to give"
        set line "# their width three finger counts:"
        foreach name $wide {
            if {[string length "$line $name,"] > 80} {
                lappend lines $line
                set line "#"
            }
            append line " $name,"
        }
        lappend lines "[string trimright $line ,]."
    }
    lappend lines "" "set ::quad_wiring \{" "    rows \{$rows\}" "    widths \{"
    dict for {width figures} $fits {
        set terms {}
        foreach figure {gate source} {
            set fit [dict get $figures $figure]
            lappend terms [format "%s \{per_finger %.5f per_row %.4f\}" $figure \
                [dict get $fit per_finger] [dict get $fit per_row]]
        }
        lappend lines [format "        %-5s \{%s\}" $width [join $terms " "]]
    }
    lappend lines "    \}" "    points \{"
    foreach point $points {
        set width [expr {double([dict get $point w])}]
        set fields [list w $width device [format %.2f [dict get $point device]] \
            fingers [dict get $point fingers] rows [dict get $point rows]]
        foreach figure {gate gate_inn gate_coupling source} {
            lappend fields $figure [format %.3f [dict get $point $figure]]
        }
        foreach figure {gate source} {
            set predicted [predict [dict get $fits $width $figure] \
                [dict get $point fingers] [dict get $point rows]]
            lappend fields ${figure}_residual \
                [format %.3f [expr {[dict get $point $figure] - $predicted}]]
        }
        lappend lines "        [dict get $point name] \{$fields\}"
    }
    lappend lines "    \}" "\}" ""
    lappend lines [proc_text quad_fit::wiring_at ::quad_wiring_at]
    file mkdir [file dirname $path]
    write_text $path [join $lines \n]\n
}

proc quad_fit::report {points fits} {
    puts [format "%-24s %5s %6s %4s %8s %8s %8s %8s %7s %8s %8s %7s" \
        quad w device fingers gate inn coupling residual % source residual %]
    foreach point $points {
        set width [expr {double([dict get $point w])}]
        set fingers [dict get $point fingers]
        set rows [dict get $point rows]
        set line [format "%-24s %5s %6.2f %4d %8.3f %8.3f %8.3f" [dict get $point name] \
            $width [dict get $point device] $fingers [dict get $point gate] \
            [dict get $point gate_inn] [dict get $point gate_coupling]]
        foreach figure {gate source} {
            set measured [dict get $point $figure]
            set predicted [predict [dict get $fits $width $figure] $fingers $rows]
            if {$figure eq "source"} {
                append line [format " %8.3f" $measured]
            }
            append line [format " %8.3f %+7.1f" [expr {$measured - $predicted}] \
                [expr {100 * ($measured - $predicted) / $measured}]]
        }
        puts $line
    }
    dict for {width figures} $fits {
        set text [format "%5s um:" $width]
        foreach figure {gate source} {
            set fit [dict get $figures $figure]
            append text [format "  %s %.5f fF a finger, %.4f fF a row" $figure \
                [dict get $fit per_finger] [dict get $fit per_row]]
        }
        puts $text
    }
    puts [format "inn against inp: at most %.3f fF apart" [gate_spread $points]]
}

proc quad_fit::main {} {
    variable geometries
    variable least_fingers
    variable holdout
    variable target
    if {$holdout in $geometries} {
        fail "the holdout [name $holdout] is among the fitted quads"
    }
    set widths [check_geometries $geometries $least_fingers]
    if {[expr {double([lindex $holdout 0])}] in $widths} {
        fail "the holdout's width is fitted, so the holdout would not test the interpolation"
    }
    set steps [check_steps $widths]
    set points [run $geometries quad_fit]
    set fits [fit_widths $points]
    write_fit $target $points $fits $steps
    report $points $fits

    # the holdout's prediction, from the file just written
    set fit [read_fit $target]
    lassign [counts $holdout] fingers rows
    set predicted [wiring_at [lindex $holdout 0] $fingers $rows $fit]
    puts [format "holdout %s predicted: gate %.3f fF, source %.3f fF" [name $holdout] \
        [dict get $predicted gate] [dict get $predicted source]]
    puts "quad_fit: wrote [file tail [file dirname $target]]/[file tail $target]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quad_fit::main} message]} {
        puts stderr $message
        exit 1
    }
}
