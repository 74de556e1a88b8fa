# Cross-quad wiring for the block's sizing: gate-net and source-net wiring
# capacitance and the gate-net delay at 500 MHz, against gate length, finger
# width and fingers a unit
#   tclsh tools/quad_fit.tcl    (make devices) writes blocks/gilbert_pd/quad_wiring.tcl

set quad_fit_here [file dirname [file normalize [info script]]]
source [file join $quad_fit_here wiring.tcl]
source [file join [file dirname $quad_fit_here] benches lib gate_delay.tcl]
unset quad_fit_here

namespace eval quad_fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build quad_fit]
    variable target [file join $root blocks gilbert_pd quad_wiring.tcl]

    variable device nfet_01v8_lvt
    variable model sky130_fd_pr__nfet_01v8_lvt
    variable dummies 1
    variable pins {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn
        A.s sa B.s sa C.s sb D.s sb b vss}

    # Four units a device in four ABBA rows, as the block's quad is drawn.
    # Eight-row quads are drawn without the crossover of the gate nets, on
    # metal2 runs, and ABBAABBA rows carry more gate wiring a finger.
    variable units 4
    variable rows 4
    variable pattern {ABBA DCCD CDDC BAAB}

    # What the sizing may choose, and so what the fit must cover: the quad
    # lengths for the sizing's device table, finger widths from the least with two
    # contacts a region up to one finger a unit of the largest device, and
    # devices of 8 to 24 um.
    variable lengths {0.15 0.25}
    variable width_range {0.63 6.0}
    variable device_range {8 24}

    # Fitted quads: every one of these finger widths and counts a unit whose
    # device lies in the device range, at each length. The widths stand in
    # every contact count a region but 10 and 12, which the holdouts take.
    variable fitted_widths {0.63 0.8 1.0 1.3 1.5 2.0 2.5 3.0 5.0 6.0}
    variable fitted_fingers {1 2 3 4 5 6 7 8 9}

    # Chosen before any fit of these quads and never fitted: three at a length
    # between the fitted ones, and three at the fitted lengths, so that a
    # length error cannot hide a finger or contact error. Each has a width
    # that no fitted quad has; among them are odd and even counts of fingers
    # and contact counts a region of 10 and 12, which no fitted quad has.
    variable holdouts {
        {0.2 1.7 3}
        {0.2 0.9 4}
        {0.2 4.5 1}
        {0.15 3.7 1}
        {0.25 1.1 5}
        {0.15 0.7 6}
    }
    variable tolerance 0.10

    # Operating point of the delay's AC run: the quad bench's cin point
    variable corner tt
    variable temp 27
    variable gate_v 1.3
    variable drain_v 1.5
    variable tail_ua 40.0

    # The fit's figures and the names of their terms, in the order of
    # quad_fit_rule::basis
    variable figures {gate source delay}
    variable term_names {
        gate {fingers fingers*width fingers*cuts 1 width cuts}
        source {fingers fingers*width fingers*cuts 1 width cuts}
        delay {width*fingers^2 width*fingers width^2 fingers 1}
    }

    # The procs that the generated file carries
    variable rule_procs {::quad_fit_rule::basis ::quad_fit_rule::cuts_at
        ::quad_fit_rule::predict ::quad_fit_rule::at}

    # Magic, signoff and ngspice runs at once: one a core
    variable jobs [exec nproc]
}

proc quad_fit::fail {message} {
    return -code error -errorcode {QUAD_FIT} "quad_fit: $message"
}

proc quad_fit::name {geometry} {
    lassign $geometry length width fingers
    return [format quad_fit_l%03d_w%04d_f%d [expr {round($length * 1000)}] \
        [expr {round($width * 1000)}] $fingers]
}

# Gate fingers that one input drives: those of A and D
proc quad_fit::gate_fingers {geometry} {
    variable units
    return [expr {2 * [lindex $geometry 2] * $units}]
}

# Width of one device in um: every finger of every unit
proc quad_fit::device_width {geometry} {
    variable units
    lassign $geometry length width fingers
    return [expr {$width * $fingers * $units}]
}

proc quad_fit::parity {fingers} {
    return [expr {$fingers % 2 ? "odd" : "even"}]
}

# The drawer's contacts in a region that feeds two fingers, from lib/kindred
proc quad_fit::cuts {width} {
    variable root
    if {[info commands ::kindred::region_cuts] eq ""} {
        namespace eval ::kindred {}
        foreach part {rules row} {
            uplevel #0 [list source [file join $root lib kindred $part.tcl]]
        }
    }
    return [::kindred::region_cuts [expr {round($width * 1000)}] 2]
}

# Cell dict and schematic in the form of cells/cross_quad.tcl and .spice.
# A row ends on its outer unit's source with an even count of fingers and
# on its drain with an odd count, and the end dummies run from there to vss.
proc quad_fit::write_cell {geometry directory {dummies ""}} {
    variable device
    variable model
    variable pins
    variable units
    variable pattern
    if {$dummies eq ""} {
        set dummies $::quad_fit::dummies
    }
    lassign $geometry length width fingers
    set name [name $geometry]

    set dict [join [list \
        "# Generated by tools/quad_fit.tcl for the cross-quad wiring fit" \
        "name       $name" \
        "primitive  cross_quad" \
        "device     $device" \
        "w          $width" \
        "l          $length" \
        "fingers    $fingers" \
        "multiplier $units" \
        "dummies    $dummies" \
        "pattern    {$pattern}" \
        "guard      ptap" \
        "pins       {[join $pins { }]}" \
        "groups     {quad {A B C D}}"] \n]

    # the net at each row's ends
    set source {A sa B sa C sb D sb}
    set drain {A da B db C dc D dd}
    set ends [dict create]
    foreach row $pattern {
        set letter [string index $row 0]
        set net [dict get [expr {$fingers % 2 ? $drain : $source}] $letter]
        dict incr ends $net [expr {2 * $dummies}]
    }
    set size "w=$width l=$length"
    set count [expr {$fingers * $units}]
    set lines [list \
        "* $name: generated by tools/quad_fit.tcl, [join $pattern { }]" \
        ".subckt $name da db dc dd inp inn sa sb vss" \
        "XA da inp sa vss $model $size m=$count" \
        "XB db inn sa vss $model $size m=$count" \
        "XC dc inn sb vss $model $size m=$count" \
        "XD dd inp sb vss $model $size m=$count"]
    if {$dummies > 0} {
        foreach net [lsort [dict keys $ends]] {
            lappend lines "XDUMMY[string toupper $net] vss vss $net vss $model $size\
                m=[dict get $ends $net]"
        }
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

proc quad_fit::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs commands, at most jobs at once. Each job is {label folder command
# log}; a command runs in its folder with its output in log. Returns label
# -> exit status, 0 for a run that ended well.
proc quad_fit::pool {list} {
    variable jobs
    variable pool_done
    variable pool_status
    set pool_status [dict create]
    set waiting $list
    set running 0
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $jobs} {
            set waiting [lassign $waiting job]
            lassign $job label folder command log
            file mkdir $folder
            set here [pwd]
            cd $folder
            try {
                set channel [open |[list sh -c {exec "$@" </dev/null >"$0" 2>&1} \
                    $log {*}$command] r]
            } finally {
                cd $here
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list quad_fit::pool_end $channel $label]
            incr running
        }
        set pool_done ""
        vwait quad_fit::pool_done
        incr running -1
    }
    return $pool_status
}

proc quad_fit::pool_end {channel label} {
    variable pool_done
    variable pool_status
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict set pool_status $label $status
    set pool_done $label
}

proc quad_fit::magicrc {} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $path]} {
        fail "no Magic startup file at $path"
    }
    return $path
}

# Draw through tools/build.tcl, as the Makefile's rule for build/mag does
proc quad_fit::draw {names} {
    variable root
    variable work
    set magicrc [magicrc]
    set build [file join $root build]
    set list {}
    foreach name $names {
        file delete [file join $build mag $name.mag]
        lappend list [list $name $work [list env KINDRED_CELL=[file join $work cells $name.tcl] \
            KINDRED_OUT=$build magic -dnull -noconsole -rcfile $magicrc \
            [file join $root tools build.tcl]] [file join $work $name.build.log]]
    }
    dict for {name status} [pool $list] {
        if {$status || ![file isfile [file join $build mag $name.mag]]} {
            fail "Magic did not draw $name; see [file join $work $name.build.log]"
        }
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
    # resistance for the delay; a net's pieces add up to its total
    foreach name $names {
        lappend lines "" {[[cell]]} "name = \"$name\"" {parasitics = "rc"}
    }
    write_text $path [join $lines \n]\n
}

# signoff resolves the configuration's paths from the project's root. The
# cells go in as many configurations as there are jobs, each run at once.
proc quad_fit::extract {label names} {
    variable root
    variable work
    variable jobs
    set batches [lrepeat $jobs {}]
    set index 0
    foreach name $names {
        file delete [file join $root build extracted $name.spice]
        lset batches [expr {$index % $jobs}] [concat [lindex $batches [expr {$index % $jobs}]] $name]
        incr index
    }
    set list {}
    set number 0
    foreach batch $batches {
        if {![llength $batch]} continue
        incr number
        set config [file join $work ${label}_$number.toml]
        write_config $config $batch
        lappend list [list $number $root [list signoff extract $config {*}$batch] \
            [file join $work ${label}_$number.extract.log]]
    }
    dict for {number status} [pool $list] {
        if {$status} {
            fail "signoff extract failed; see [file join $work ${label}_$number.extract.log]"
        }
    }
    foreach name $names {
        if {![file isfile [file join $root build extracted $name.spice]]} {
            fail "signoff extract wrote no build/extracted/$name.spice"
        }
    }
}

# The AC deck of one extracted quad: both inputs in antiphase at the quad
# bench's cin point, each pair's source on its tail sink
proc quad_fit::ac_deck {name} {
    variable root
    variable corner
    variable temp
    variable gate_v
    variable drain_v
    variable tail_ua
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        fail "no model library at $library"
    }
    set tail [expr {$tail_ua * 1e-6}]
    return [join [list \
        "* quad_fit: gate delay of $name at 500 MHz" \
        ".lib $library $corner" \
        ".include [file join $root build extracted $name.spice]" \
        ".temp $temp" \
        "xdut cdrain cdrain cdrain cdrain cinp cinn ctaila ctailb 0 $name" \
        "vcdrain cdrain 0 $drain_v" \
        "vccm ccm 0 $gate_v" \
        "vcinp cinp ccm dc 0 ac 1" \
        "vcinn cinn ccm dc 0 ac 1 180" \
        "ictaila ctaila 0 $tail" \
        "ictailb ctailb 0 $tail" \
        ".control" \
        "set num_threads=1" \
        ".endc" \
        ".include [file join $root benches lib gate_ac.sp]" \
        ".end"] \n]\n
}

# Mean gate delay of each input in ps, by the method of the quad bench's
# gate_delay_ps, from one AC run a quad
proc quad_fit::delays {names} {
    variable root
    variable work
    set list {}
    foreach name $names {
        set folder [file join $work ac $name]
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder run.sp] [ac_deck $name]
        lappend list [list $name $folder {ngspice -b run.sp} [file join $folder ngspice.log]]
    }
    set status [pool $list]
    set result [dict create]
    foreach name $names {
        set folder [file join $work ac $name]
        if {[dict get $status $name]} {
            fail "ngspice failed on the AC run of $name; see $folder/ngspice.log"
        }
        set netlist [gate_delay::read_text [file join $root build extracted $name.spice]]
        set vectors [gate_delay::read_raw [file join $folder gate_ac.raw]]
        foreach net {inp inn} node {cinp cinn} {
            set all {}
            dict for {key pairs} [gate_delay::measure $netlist $vectors $name xdut $net $node] {
                lappend all {*}$pairs
            }
            dict set result $name $net [gate_delay::mean $all]
        }
    }
    return $result
}

# Wiring figures of one extracted quad, capacitance in fF
proc quad_fit::measure {name} {
    variable root
    set netlist [wiring::read [file join $root build extracted $name.spice]]
    return [dict create \
        gate [wiring::total $netlist inp] \
        gate_inn [wiring::total $netlist inn] \
        gate_coupling [wiring::between $netlist inp inn] \
        source [expr {[wiring::total $netlist sa] + [wiring::total $netlist sb]}]]
}

# Draw, extract and run quads. Returns one point a quad: name, geometry,
# counts and figures.
proc quad_fit::run {geometries label} {
    variable work
    set names [lmap geometry $geometries {write_cell $geometry [file join $work cells]}]
    draw $names
    extract $label $names
    set delays [delays $names]
    set points {}
    foreach geometry $geometries name $names {
        lassign $geometry length width fingers
        lappend points [dict merge \
            [dict create name $name l [expr {double($length)}] w [expr {double($width)}] \
                f $fingers device [device_width $geometry] cuts [cuts $width]] \
            [measure $name] \
            [dict create \
                delay [expr {([dict get $delays $name inp] + [dict get $delays $name inn]) / 2}] \
                delay_inp [dict get $delays $name inp] delay_inn [dict get $delays $name inn]]]
    }
    return $points
}

# The fitted quads: each fitted width and count of fingers whose device
# lies in the device range, at each length
proc quad_fit::geometries {} {
    variable lengths
    variable fitted_widths
    variable fitted_fingers
    variable device_range
    lassign $device_range least most
    set list {}
    foreach length $lengths {
        foreach width $fitted_widths {
            foreach fingers $fitted_fingers {
                set device [device_width [list $length $width $fingers]]
                if {$device < $least - 1e-9 || $device > $most + 1e-9} continue
                lappend list [list $length $width $fingers]
            }
        }
    }
    return $list
}

# Every family of length and finger parity must hold the corners of the
# band that the width and device ranges leave it: the least width with the
# greatest count it allows, and the greatest width with the least count.
proc quad_fit::check_cover {geometries} {
    variable lengths
    variable width_range
    variable device_range
    variable units
    lassign $width_range narrow wide
    lassign $device_range least most
    foreach length $lengths {
        foreach parity {even odd} {
            set start [expr {$parity eq "odd" ? 1 : 2}]
            # greatest count at the least width
            set count $start
            while {($count + 2) * $units * $narrow <= $most + 1e-9} {
                incr count 2
            }
            # greatest width at the least count, on the grid
            set widest [expr {min($wide, floor($most / ($units * $start) * 200 + 1e-9) / 200.0)}]
            foreach corner [list [list $length $narrow $count] [list $length $widest $start]] {
                set found 0
                foreach geometry $geometries {
                    lassign $geometry l w f
                    if {abs($l - $length) < 1e-9 && abs($w - [lindex $corner 1]) < 1e-9
                            && $f == [lindex $corner 2]} {
                        set found 1
                    }
                }
                if {!$found} {
                    fail "no fitted quad at the $parity corner $corner of the band\
                        ([format %g $least] to [format %g $most] um a device,\
                        [format %g $narrow] to [format %g $wide] um a finger)"
                }
            }
        }
    }
}

# The rule that the generated file carries, in a namespace of its own so
# that the file holds the same procs under the same names
namespace eval quad_fit_rule {}

# Contact counts a region against finger width, from the drawer: a list of
# {from_nm cuts}, each count holding from its width up to the next
proc quad_fit::cut_steps {} {
    variable width_range
    lassign $width_range narrow wide
    set steps {}
    set last ""
    for {set nm [expr {round($narrow * 1000)}]} {$nm <= round($wide * 1000)} {incr nm 5} {
        set count [cuts [expr {$nm / 1000.0}]]
        if {$count ne $last} {
            lappend steps [list $nm $count]
            set last $count
        }
    }
    return $steps
}

# The terms of one figure's fit at a width, a count of fingers a unit and
# the contacts a region. The capacitances hold a part a finger and a fixed
# part, each with a width and a contact term. The delay holds the poly bar
# a unit (its resistance and its load both grow with the fingers it feeds),
# the fingers' own poly (width squared), the feed a finger and a constant.
proc quad_fit_rule::basis {figure width fingers cuts} {
    switch -- $figure {
        gate - source {
            return [list $fingers [expr {$fingers * $width}] [expr {$fingers * $cuts}] \
                1 $width $cuts]
        }
        delay {
            return [list [expr {$width * $fingers * $fingers}] [expr {$width * $fingers}] \
                [expr {$width * $width}] $fingers 1]
        }
        default {
            return -code error -errorcode QUAD_WIRING "quad_wiring: no figure '$figure'"
        }
    }
}

# Contacts a region at a width, from the steps of a fit
proc quad_fit_rule::cuts_at {width steps} {
    set nm [expr {round($width * 1000)}]
    set count ""
    foreach step $steps {
        lassign $step from cuts
        if {$nm >= $from} {
            set count $cuts
        }
    }
    if {$count eq ""} {
        return -code error -errorcode QUAD_WIRING "quad_wiring: no contact count at $width um"
    }
    return $count
}

# Least squares of values against rows of terms. The columns are scaled to
# one before the normal equations are solved with partial pivoting; a
# column that the others can make up stops the fit.
proc quad_fit::least_squares {rows values names} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        fail "[llength $rows] points for $count terms ([join $names {, }])"
    }
    set scales {}
    for {set j 0} {$j < $count} {incr j} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        if {$sum == 0} {
            fail "the term [lindex $names $j] is zero at every point"
        }
        lappend scales [expr {sqrt($sum / [llength $rows])}]
    }
    set a {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j <= $count} {incr j} {
            set sum 0.0
            foreach row $rows value $values {
                set x [expr {[lindex $row $i] / [lindex $scales $i]}]
                if {$j == $count} {
                    set y $value
                } else {
                    set y [expr {[lindex $row $j] / [lindex $scales $j]}]
                }
                set sum [expr {$sum + $x * $y}]
            }
            lappend line $sum
        }
        lappend a $line
    }
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $a $pivot $k]) < 1e-10 * [llength $rows]} {
            fail "the points cannot part the term [lindex $names $k] from the others"
        }
        if {$pivot != $k} {
            set line [lindex $a $k]
            lset a $k [lindex $a $pivot]
            lset a $pivot $line
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j <= $count} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
        }
    }
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $a $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $a $i $i]}]
    }
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}

proc quad_fit_rule::predict {coefficients figure width fingers cuts} {
    set sum 0.0
    foreach c $coefficients x [::quad_fit_rule::basis $figure $width $fingers $cuts] {
        set sum [expr {$sum + $c * $x}]
    }
    return $sum
}

# One fit a length and finger parity. Returns length -> parity -> figure ->
# coefficients.
proc quad_fit::fit_families {points} {
    variable figures
    variable term_names
    set groups [dict create]
    foreach point $points {
        dict lappend groups [list [dict get $point l] [parity [dict get $point f]]] $point
    }
    set fits [dict create]
    foreach key [lsort -index 0 -real [lsort -index 1 [dict keys $groups]]] {
        lassign $key length parity
        set group [dict get $groups $key]
        foreach figure $figures {
            set rows [lmap point $group {
                quad_fit_rule::basis $figure [dict get $point w] [dict get $point f] [dict get $point cuts]
            }]
            set values [lmap point $group {dict get $point $figure}]
            if {[catch {least_squares $rows $values [dict get $term_names $figure]} result]} {
                fail "$figure at $length um, $parity fingers: [string map {{quad_fit: } {}} $result]"
            }
            dict set fits $length $parity $figure $result
        }
    }
    return $fits
}

# The sizing's rule, which the generated file carries as quad_wiring_at:
# for the fitted device, each fitted length's fit for the finger parity at the width, fingers and
# contacts a region, linear in the length between the two nearest fitted
# lengths. Returns gate and source wiring in fF and the gate delay in ps.
# A geometry outside what was drawn is refused with the bound it passes.
proc quad_fit_rule::at {device length width fingers units rows {fit ""}} {
    if {$fit eq ""} {
        set fit $::quad_wiring
    }
    set refuse {-code error -errorcode QUAD_WIRING}
    if {$device ne [dict get $fit device]} {
        return {*}$refuse "quad_wiring: the fit covers [dict get $fit device], not '$device'"
    }
    foreach what {length width} value [list $length $width] {
        if {![string is double -strict $value]} {
            return {*}$refuse "quad_wiring: $what '$value' is not a number"
        }
        set nm [expr {$value * 1000.0}]
        if {abs($nm - round($nm)) > 1e-6 || round($nm) % 5} {
            return {*}$refuse "quad_wiring: $what $value um is off the 5 nm grid"
        }
    }
    if {![string is entier -strict $fingers] || $fingers < 1} {
        return {*}$refuse "quad_wiring: '$fingers' is not a count of fingers a unit"
    }
    foreach what {units rows} value [list $units $rows] {
        set covered [dict get $fit $what]
        if {![string is entier -strict $value] || $value != $covered} {
            return {*}$refuse "quad_wiring: the fit covers $covered $what, not '$value'"
        }
    }
    set lengths [lsort -real [dict keys [dict get $fit families]]]
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    if {$length < $shortest - 1e-9 || $length > $longest + 1e-9} {
        return {*}$refuse "quad_wiring: $length um long is outside the fitted\
            $shortest to $longest um"
    }
    lassign [dict get $fit width_range] narrow wide
    if {$width < $narrow - 1e-9 || $width > $wide + 1e-9} {
        return {*}$refuse "quad_wiring: $width um a finger is outside the fitted\
            $narrow to $wide um"
    }
    lassign [dict get $fit device_range] least most
    set device [expr {$width * $fingers * $units}]
    if {$device < $least - 1e-9 || $device > $most + 1e-9} {
        return {*}$refuse "quad_wiring: a device of [format %g $device] um is outside\
            the fitted $least to $most um"
    }
    set parity [expr {$fingers % 2 ? "odd" : "even"}]
    set cuts [::quad_fit_rule::cuts_at $width [dict get $fit cut_steps]]

    # nearest fitted lengths below and above
    set below $shortest
    set above $longest
    foreach fitted $lengths {
        if {$fitted <= $length + 1e-9} {
            set below $fitted
        }
        if {$fitted >= $length - 1e-9} {
            set above $fitted
            break
        }
    }
    set share [expr {$above == $below ? 0.0 : ($length - $below) / ($above - $below)}]

    set result {}
    foreach figure {gate source delay} {
        set ends {}
        foreach fitted [list $below $above] {
            if {![dict exists $fit families $fitted $parity $figure]} {
                return {*}$refuse "quad_wiring: no $figure fit for $parity fingers at $fitted um"
            }
            lappend ends [::quad_fit_rule::predict [dict get $fit families $fitted $parity $figure] \
                $figure $width $fingers $cuts]
        }
        lassign $ends low high
        dict set result $figure [expr {$low + $share * ($high - $low)}]
    }
    return $result
}

# Empty when the figure lies within the tolerance of the fit, else why not
proc quad_fit::judge {figure measured predicted tolerance {unit fF}} {
    if {![string is double -strict $measured] || ![string is double -strict $predicted]} {
        return "$figure has no number to judge (measured '$measured', fitted '$predicted')"
    }
    if {$measured <= 0} {
        return [format "%s measured %.3f %s, which is none" $figure $measured $unit]
    }
    set error [expr {($predicted - $measured) / $measured}]
    if {abs($error) <= $tolerance} {
        return ""
    }
    return [format "%s measured %.3f %s, fitted %.3f %s, %+.1f %%, past %.0f %%" \
        $figure $measured $unit $predicted $unit [expr {100 * $error}] [expr {100 * $tolerance}]]
}

# The committed fit, read in an interpreter of its own
proc quad_fit::read_fit {path} {
    variable figures
    variable term_names
    if {![file isfile $path]} {
        fail "no fit at $path; make devices writes it"
    }
    set child [interp create -safe]
    try {
        set text [read_text $path]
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
    if {[catch {dict size $fit}]} {
        fail "$path: quad_wiring is no dict"
    }
    if {![dict exists $fit device] || [dict get $fit device] eq ""} {
        fail "$path names no device"
    }
    foreach key {units rows} {
        if {![dict exists $fit $key] || ![string is entier -strict [dict get $fit $key]]} {
            fail "$path names no count of $key"
        }
    }
    foreach key {width_range device_range} {
        if {![dict exists $fit $key] || [llength [dict get $fit $key]] != 2
                || ![string is double -strict [lindex [dict get $fit $key] 0]]
                || ![string is double -strict [lindex [dict get $fit $key] 1]]} {
            fail "$path has no $key of two numbers"
        }
    }
    if {![dict exists $fit cut_steps] || ![llength [dict get $fit cut_steps]]} {
        fail "$path has no contact steps"
    }
    foreach step [dict get $fit cut_steps] {
        if {[llength $step] != 2 || ![string is entier -strict [lindex $step 0]]
                || ![string is entier -strict [lindex $step 1]]} {
            fail "$path has '$step' among its contact steps"
        }
    }
    if {![dict exists $fit families] || [catch {dict size [dict get $fit families]} size] || !$size} {
        fail "$path has no fitted lengths"
    }
    dict for {length parities} [dict get $fit families] {
        if {![string is double -strict $length]} {
            fail "$path has '$length' among its lengths"
        }
        foreach parity {even odd} {
            foreach figure $figures {
                set count [llength [dict get $term_names $figure]]
                if {[catch {dict get $parities $parity $figure} terms]
                        || [llength $terms] != $count
                        || [lsearch -not -inline [lmap t $terms {string is double -strict $t}] 1] ne ""} {
                    fail "$path has no $count numbers for $figure, $parity fingers at $length um"
                }
            }
        }
    }
    return $fit
}

# Source text of a proc under its own name
proc quad_fit::proc_text {name} {
    set arguments {}
    foreach argument [info args $name] {
        if {[info default $name $argument value]} {
            lappend arguments [list $argument $value]
        } else {
            lappend arguments $argument
        }
    }
    return [list proc $name $arguments [info body $name]]
}

# Largest residual of a figure over the points, in percent of the measured
proc quad_fit::residual_span {points fits figure} {
    set span 0.0
    foreach point $points {
        set span [expr {max($span, abs([residual $point $fits $figure]) / [dict get $point $figure])}]
    }
    return [format %.1f [expr {100 * $span}]]
}

# Measured minus fitted at the point's own length
proc quad_fit::residual {point fits figure} {
    set coefficients [dict get $fits [dict get $point l] [parity [dict get $point f]] $figure]
    return [expr {[dict get $point $figure] - [quad_fit_rule::predict $coefficients $figure \
        [dict get $point w] [dict get $point f] [dict get $point cuts]]}]
}

# Greatest gap between the two inputs' figures over the points
proc quad_fit::spread {points figure other} {
    set spread 0.0
    foreach point $points {
        set gap [expr {abs([dict get $point $other] - [dict get $point $figure])}]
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

proc quad_fit::write_fit {path points fits steps} {
    variable device
    variable units
    variable rows
    variable pattern
    variable width_range
    variable device_range
    variable figures
    variable term_names
    variable rule_procs
    variable corner
    variable temp
    variable gate_v
    variable drain_v
    variable tail_ua
    set lengths [dict keys $fits]
    set lines [list \
        "# Generated by make devices (tools/quad_fit.tcl); do not edit" \
        "# Cross-quad wiring for the block's sizing, $device in four units a device in" \
        "# the rows [join $pattern { }], one end dummy: the gate wiring of inp" \
        "# and the source wiring of sa and sb added (fF), totals of tools/wiring.tcl on the" \
        "# netlists of signoff extract (parasitics \"rc\"), and the gate delay at 500 MHz (ps):" \
        "# the mean delay of each input's gates behind its port, by the method of the quad" \
        "# bench's gate_delay_ps (benches/lib/gate_delay.tcl), averaged over inp and inn," \
        "# which input 2 drives in antiphase. The AC run is at $corner, $temp C, inputs at" \
        "# $gate_v V, drains at $drain_v V and $tail_ua uA a pair." \
        "#" \
        "# At each fitted length ([words $lengths] um) and finger parity each figure is a" \
        "# least-squares sum of terms in the finger width w (um), the fingers a unit f and" \
        "# the contacts a region n:" \
        "#   gate, source: f, f*w, f*n, 1, w, n" \
        "#   delay:        w*f^2, w*f, w^2, f, 1" \
        "# n comes from the drawer's steps in cut_steps (from nm, count). Between fitted" \
        "# lengths each figure is linear in the length. quad_wiring_at DEVICE LENGTH" \
        "# WIDTH FINGERS UNITS ROWS returns {gate fF source fF delay ps} by that rule and" \
        "# refuses another device, a length, finger width or device width outside the" \
        "# fitted ranges, and other units or rows." \
        "#" \
        "# inn differs from inp by at most [format %.2f [spread $points gate gate_inn]] fF in wiring\
            and [format %.2f [spread $points delay_inp delay_inn]] ps in delay" \
        "# over the points; gate_coupling is the part of each wiring between the two." \
        "# Residuals are the measured figure minus the fit at the point's own length; they" \
        "# stay within [residual_span $points $fits gate] % on gate,\
            [residual_span $points $fits source] % on source and\
            [residual_span $points $fits delay] % on delay." \
        "# device is the gate width of one device in um." \
        "" \
        "set ::quad_wiring \{" \
        "    device $device" \
        "    units $units" \
        "    rows $rows" \
        "    width_range \{$width_range\}" \
        "    device_range \{$device_range\}" \
        "    cut_steps \{$steps\}" \
        "    terms \{"]
    foreach figure $figures {
        lappend lines "        $figure \{[dict get $term_names $figure]\}"
    }
    lappend lines "    \}" "    families \{"
    dict for {length parities} $fits {
        lappend lines "        $length \{"
        dict for {parity figures_fit} $parities {
            lappend lines "            $parity \{"
            dict for {figure coefficients} $figures_fit {
                lappend lines [format "                %-6s \{%s\}" $figure \
                    [join [lmap c $coefficients {format %.6g $c}] " "]]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "    points \{"
    foreach point $points {
        set fields [list l [dict get $point l] w [dict get $point w] f [dict get $point f] \
            device [format %.2f [dict get $point device]] cuts [dict get $point cuts]]
        foreach figure {gate gate_inn gate_coupling source delay delay_inp delay_inn} {
            lappend fields $figure [format %.3f [dict get $point $figure]]
        }
        foreach figure $figures {
            lappend fields ${figure}_residual [format %.3f [residual $point $fits $figure]]
        }
        lappend lines "        [dict get $point name] \{$fields\}"
    }
    lappend lines "    \}" "\}" "" "namespace eval ::quad_fit_rule \{\}"
    foreach name $rule_procs {
        lappend lines "" [proc_text $name]
    }
    lappend lines "" {proc ::quad_wiring_at {args} {tailcall ::quad_fit_rule::at {*}$args}}
    file mkdir [file dirname $path]
    write_text $path [join $lines \n]\n
}

proc quad_fit::report {points fits} {
    variable figures
    puts [format "%-24s %5s %5s %2s %2s %6s %8s %8s %6s %8s %8s %6s %8s %8s %6s" \
        quad l w f n device gate fit % source fit % delay fit %]
    foreach point $points {
        set line [format "%-24s %5s %5s %2d %2d %6.2f" [dict get $point name] \
            [dict get $point l] [dict get $point w] [dict get $point f] \
            [dict get $point cuts] [dict get $point device]]
        foreach figure $figures {
            set measured [dict get $point $figure]
            set fitted [expr {$measured - [residual $point $fits $figure]}]
            append line [format " %8.3f %8.3f %+6.1f" $measured $fitted \
                [expr {100 * ($fitted - $measured) / $measured}]]
        }
        puts $line
    }
}

# Judges of each holdout against the committed rule: point -> figure ->
# {measured fitted error}
proc quad_fit::holdout_errors {points fit} {
    variable device
    variable figures
    variable units
    variable rows
    set result [dict create]
    foreach point $points {
        set predicted [quad_fit_rule::at $device [dict get $point l] [dict get $point w] \
            [dict get $point f] $units $rows $fit]
        foreach figure $figures {
            set measured [dict get $point $figure]
            set fitted [dict get $predicted $figure]
            dict set result [dict get $point name] $figure \
                [list $measured $fitted [expr {($fitted - $measured) / $measured}]]
        }
    }
    return $result
}

proc quad_fit::main {} {
    variable holdouts
    variable target
    variable units
    variable rows
    set geometries [geometries]
    check_cover $geometries
    foreach holdout $holdouts {
        if {$holdout in $geometries} {
            fail "the holdout [name $holdout] is among the fitted quads"
        }
    }
    set steps [cut_steps]
    set points [run $geometries quad_fit]
    set fits [fit_families $points]
    write_fit $target $points $fits $steps
    report $points $fits
    puts "quad_fit: wrote [file tail [file dirname $target]]/[file tail $target]"

    # the holdouts against the file just written; tests/quad_fit.test judges them
    set fit [read_fit $target]
    set errors [holdout_errors [run $holdouts quad_fit_holdout] $fit]
    dict for {name figures} $errors {
        set line [format "holdout %-24s" $name]
        dict for {figure values} $figures {
            lassign $values measured fitted error
            append line [format "  %s %.3f against %.3f (%+.1f %%)" $figure $measured $fitted \
                [expr {100 * $error}]]
        }
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quad_fit::main} message]} {
        puts stderr $message
        exit 1
    }
}
