# The block's sizing script: its device-table checks, its refusals, and its
# predictions against the schematic's benches and operating point

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval sizing_test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
    variable block [file join $root blocks gilbert_pd]
    variable script [file join $block sizing.tcl]
    variable table [file join $block devices.tcl]
    variable schematic [file join $block gilbert_pd.spice]
    variable jobs [dict create]
    variable results [dict create]
    variable count 0

    # Tolerances of the predictions against the benches, each tight enough
    # to catch a factor of 2 or a sign in the term it checks
    variable zero_deg 1.0
    variable gain_share 0.15
    variable idd_share 0.10
    variable cin_share 0.10
    variable drift_range {0.6 1.6}
    variable margin_mv 20.0
}

# The committed sizes and predictions
proc sizing_test::sizes {} {
    variable block
    set interp [interp create -safe]
    set channel [open [file join $block sizes.tcl] r]
    $interp eval [read $channel]
    close $channel
    set result [list [$interp eval {set ::gilbert_pd_sizes}] [$interp eval {set ::gilbert_pd_predicted}]]
    interp delete $interp
    return $result
}

# A fresh interpreter with the sizing script loaded (its main does not run)
proc sizing_test::loaded {} {
    variable script
    variable root
    set interp [interp create]
    $interp eval [list source $script]
    $interp eval [list source [file join $root blocks gilbert_pd quad_wiring.tcl]]
    $interp eval [list set sizing::limits [$interp eval \
        [list sizing::read_limits [file join $root signoff gilbert_pd.limits.toml]]]]
    return $interp
}

# The device table as a dict
proc sizing_test::table_dict {} {
    variable table
    set interp [interp create -safe]
    $interp eval [spice::read_text $table]
    set result [$interp eval {set ::gilbert_devices}]
    interp delete $interp
    return $result
}

# The device table with values set at dict paths ({path value} pairs, where
# a value {first X} replaces the first element of a list), or with a key
# renamed ({rename path new}), written to a scratch file
proc sizing_test::edited_table {edits} {
    variable work
    variable count
    set data [table_dict]
    foreach {path value} $edits {
        if {[lindex $path 0] eq "rename"} {
            set old [lindex $path 1]
            set entry [dict get $data $old]
            dict unset data $old
            dict set data $value $entry
            continue
        }
        if {![dict exists $data {*}$path]} {
            error "no entry $path in the device table"
        }
        if {[lindex $value 0] eq "first"} {
            set value [lreplace [dict get $data {*}$path] 0 0 [lindex $value 1]]
        }
        dict set data {*}$path $value
    }
    set path [file join $work table[incr count].tcl]
    spice::write_text $path "set ::gilbert_devices [list $data]\n"
    return $path
}

# Reads a table; returns ok or the message it fails with
proc sizing_test::read_table {path} {
    set interp [loaded]
    set status [catch {$interp eval [list sizing::read_devices $path]} message]
    interp delete $interp
    return [expr {$status ? $message : "ok"}]
}

# Runs the script on its own, returns exit status and output
proc sizing_test::run_script {args} {
    variable script
    set status 0
    if {[catch {exec tclsh $script {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status -1
        }
    }
    return [list $status $output]
}

# The committed design, searched alone, with a device table
proc sizing_test::search_alone {path} {
    lassign [sizes] sizes
    set interp [loaded]
    $interp eval [list sizing::read_devices $path]
    set quad [dict get $sizes quad]
    set pair [dict get $sizes pair]
    $interp eval [list set sizing::tail_ratios [dict get $sizes tail units]]
    $interp eval [list set sizing::quad_lengths [dict get $quad length]]
    $interp eval [list set sizing::quad_devices [dict get $quad width]]
    $interp eval [list set sizing::quad_fingers [dict get $quad fingers]]
    $interp eval [list set sizing::pair_lengths [dict get $pair length]]
    $interp eval [list set sizing::pair_finger_widths [dict get $pair finger]]
    $interp eval [list set sizing::pair_fingers [dict get $pair fingers]]
    set status [catch {$interp eval {sizing::search}} message]
    interp delete $interp
    return [expr {$status ? $message : "ok"}]
}

# Benches and operating point on the schematic

proc sizing_test::bench_deck {name bench temp} {
    variable root
    variable schematic
    set body [spice::body [file join $root benches gilbert_pd $bench.sp]]
    return [spice::deck "sizing check, $name" [list $schematic] $body tt 1.8 {} $temp]
}

# Tail, lower pair and quad at the operating point, inputs still
proc sizing_test::op_deck {process vdd temp} {
    variable schematic
    set body [join {
        {.include $ROOT/blocks/gilbert_pd/operating_point.spice}
        {vsupply vdd 0 dc {vdd}}
        {iref vdd ibias dc {ibias_ua*1e-6}}
        {vin1p in1_p 0 dc {vcm_in}}
        {vin1n in1_n 0 dc {vcm_in}}
        {vin2p in2_p 0 dc {vcm_in}}
        {vin2n in2_n 0 dc {vcm_in}}
        {xdut in1_p in1_n in2_p in2_n out_p out_n ibias vdd 0 gilbert_pd}
        {cloadp out_p 0 50f}
        {cloadn out_n 0 50f}
        .control
        {set num_threads=1}
        op
        {print v(xdut.tail) v(xdut.ns_a) v(xdut.ns_b) v(out_p)}
        {print @m.xdut.xto.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]}
        .endc
    } \n]
    return [spice::deck "sizing check, operating point" [list $schematic] [spice::inline $body] \
        $process $vdd {} $temp]
}

proc sizing_test::start_all {} {
    variable work
    variable jobs
    set work [exec mktemp -d]
    foreach {name temp} {phase_cold -10 phase_tt 27 phase_hot 85} {
        dict set jobs $name [spice::start [file join $work $name] [bench_deck $name phase $temp]]
    }
    dict set jobs cin_tt [spice::start [file join $work cin_tt] [bench_deck cin_tt cin 27]]
    dict set jobs op_ss_cold [spice::start [file join $work op_ss_cold] [op_deck ss 1.62 -10]]

    # the whole search, for the staleness check
    variable script
    variable fresh [file join $work fresh]
    file mkdir $fresh
    variable search [open |[list tclsh $script -out $fresh 2>@1] r]
}

# Output and status of the fresh search
proc sizing_test::fresh_run {} {
    variable search
    variable search_result
    if {![info exists search_result]} {
        set output [read $search]
        set status 0
        if {[catch {close $search} message options]} {
            set status 1
            append output \n $message
        }
        set search_result [list $status $output]
    }
    return $search_result
}

proc sizing_test::result {name} {
    return [spice::cached ::sizing_test $name]
}

proc sizing_test::printed {log name} {
    regsub -all {[][().]} $name {\\&} quoted
    if {![regexp -line "^$quoted\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no $name in the log"
    }
    return $value
}

proc sizing_test::near {measured expected tolerance} {
    if {abs($measured - $expected) <= $tolerance} {
        return ok
    }
    return "measured $measured, predicted $expected"
}

proc sizing_test::share {measured expected share} {
    if {abs($measured / $expected - 1.0) <= $share} {
        return ok
    }
    return "measured $measured, predicted $expected"
}

if {[catch {sizing_test::start_all} message]} {
    set sizing_test::setup_error $message
}

# Predictions against the benches at tt

test sizing-zero-tt {predicted zero at tt against the phase bench} -body {
    lassign [sizing_test::sizes] - predicted
    set measured [spice::figure [sizing_test::result phase_tt] zero_phase_deg]
    sizing_test::near $measured [dict get $predicted corners tt zero_deg] $sizing_test::zero_deg
} -result ok

test sizing-gain-tt {predicted gain at tt against the phase bench} -body {
    lassign [sizing_test::sizes] - predicted
    set measured [spice::figure [sizing_test::result phase_tt] gain_ua_per_rad]
    sizing_test::share $measured [dict get $predicted corners tt gain_ua_per_rad] $sizing_test::gain_share
} -result ok

test sizing-idd-tt {predicted supply current at tt against the phase bench} -body {
    lassign [sizing_test::sizes] - predicted
    set measured [spice::figure [sizing_test::result phase_tt] idd_ua]
    sizing_test::share $measured [dict get $predicted corners tt idd_ua] $sizing_test::idd_share
} -result ok

test sizing-cin-tt {predicted input capacitance at tt against the cin bench, both ports} -body {
    lassign [sizing_test::sizes] - predicted
    lassign [spice::figures [sizing_test::result cin_tt] cin_ff 4] in1_p in1_n in2_p in2_n
    list [sizing_test::share $in1_p [dict get $predicted corners tt cin1_ff] $sizing_test::cin_share] \
        [sizing_test::share $in2_p [dict get $predicted corners tt cin2_ff] $sizing_test::cin_share]
} -result {ok ok}

# The drift on the schematic at tt is the span of the phase bench over
# tt_cold, tt and tt_hot; the zero falls with temperature in both
test sizing-drift-tt {predicted drift at tt against the phase bench at -10, 27 and 85 C} -body {
    lassign [sizing_test::sizes] - predicted
    set zeros [lmap name {phase_cold phase_tt phase_hot} {
        spice::figure [sizing_test::result $name] zero_phase_deg
    }]
    set span [expr {[tcl::mathfunc::max {*}$zeros] - [tcl::mathfunc::min {*}$zeros]}]
    set ratio [expr {[dict get $predicted drift_schematic_deg] / $span}]
    lassign $sizing_test::drift_range low high
    set falls [expr {[lindex $zeros 2] < [lindex $zeros 0]}]
    set predicted_falls [expr {[dict get $predicted corners tt_hot zero_deg] < [dict get $predicted corners tt_cold zero_deg]}]
    list [expr {$ratio >= $low && $ratio <= $high ? "ok" : "ratio $ratio of span $span"}] $falls $predicted_falls
} -result {ok 1 1}

# Headroom at ss, -10 C, 1.62 V against an operating-point run
test sizing-headroom-tail {tail mirror's margin at ss, -10 C, 1.62 V within 20 mV} -body {
    lassign [sizing_test::sizes] - predicted
    set log [dict get [sizing_test::result op_ss_cold] log]
    set tail [sizing_test::printed $log v(xdut.tail)]
    set saturation [sizing_test::printed $log {@m.xdut.xto.msky130_fd_pr__nfet_01v8[vdsat]}]
    set measured [expr {1000.0 * ($tail - $saturation)}]
    sizing_test::near $measured [dict get $predicted corners ss_cold tail_margin_mv] $sizing_test::margin_mv
} -result ok

test sizing-headroom-pair {lower pair's margin at ss, -10 C, 1.62 V within 20 mV, input-1 peak subtracted} -body {
    lassign [sizing_test::sizes] sizes predicted
    set log [dict get [sizing_test::result op_ss_cold] log]
    set tail [sizing_test::printed $log v(xdut.tail)]
    set node [sizing_test::printed $log v(xdut.ns_a)]
    set saturation [sizing_test::printed $log {@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]}]
    set measured [expr {1000.0 * ($node - $tail - $saturation - 0.181 / 2.0)}]
    sizing_test::near $measured [dict get $predicted corners ss_cold pair_margin_mv] $sizing_test::margin_mv
} -result ok

test sizing-headroom-met {every margin that the operating point shows is above its floor} -body {
    set log [dict get [sizing_test::result op_ss_cold] log]
    set tail [sizing_test::printed $log v(xdut.tail)]
    set node [sizing_test::printed $log v(xdut.ns_a)]
    set tail_sat [sizing_test::printed $log {@m.xdut.xto.msky130_fd_pr__nfet_01v8[vdsat]}]
    set pair_sat [sizing_test::printed $log {@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]}]
    list [expr {$tail - $tail_sat >= 0.050}] [expr {$node - $tail - $pair_sat - 0.181 / 2.0 >= 0.0}]
} -result {1 1}

# The schematic carries the sizes

proc sizing_test::instances {} {
    variable schematic
    set devices [dict create]
    foreach line [split [spice::read_text $schematic] \n] {
        if {![regexp -nocase {^(X\S+)\s+(.*)$} $line -> name rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        set params [dict create]
        set nodes {}
        set model {}
        foreach word $words {
            if {[regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        dict set devices $name [dict create model $model nodes [lrange $nodes 0 end-1] params $params]
    }
    return $devices
}

proc sizing_test::expect {devices pattern model params} {
    set names [lsort [lmap name [dict keys $devices] {
        if {[string match $pattern $name]} {set name} else continue
    }]]
    if {[llength $names] == 0} {
        return "no instance $pattern"
    }
    foreach name $names {
        set device [dict get $devices $name]
        if {[dict get $device model] ne $model} {
            return "$name is [dict get $device model], not $model"
        }
        dict for {key value} $params {
            if {![dict exists $device params $key] || abs([dict get $device params $key] - $value) > 1e-6} {
                return "$name has $key [expr {[dict exists $device params $key] ? [dict get $device params $key] : {none}}], sizes.tcl $value"
            }
        }
    }
    return [llength $names]
}

proc sizing_test::kit_width {width} {
    return [string map {. p} [format %.2f $width]]
}

test sizing-schematic-sizes {every device of the schematic has the size that sizes.tcl gives} -body {
    lassign [sizing_test::sizes] sizes
    set devices [sizing_test::instances]
    set tail [dict get $sizes tail]
    set pair [dict get $sizes pair]
    set quad [dict get $sizes quad]
    set load [dict get $sizes load]
    set gate [dict get $sizes gate]
    set pair_m [expr {[dict get $pair units] * [dict get $pair fingers]}]
    set quad_m [expr {[dict get $quad units] * [dict get $quad fingers]}]
    list \
        [sizing_test::expect $devices XTR sky130_fd_pr__[dict get $tail device] \
            [list w [dict get $tail finger] l [dict get $tail length] m [dict get $tail diode]]] \
        [sizing_test::expect $devices XTO sky130_fd_pr__[dict get $tail device] \
            [list w [dict get $tail finger] l [dict get $tail length] m [dict get $tail units] mult [dict get $tail units]]] \
        [sizing_test::expect $devices XM\[12\] sky130_fd_pr__[dict get $pair device] \
            [list w [dict get $pair finger] l [dict get $pair length] m $pair_m mult $pair_m]] \
        [sizing_test::expect $devices X\[ABCD\] sky130_fd_pr__[dict get $quad device] \
            [list w [dict get $quad finger] l [dict get $quad length] m $quad_m mult $quad_m]] \
        [sizing_test::expect $devices XL\[PN\]* sky130_fd_pr__res_xhigh_po_[sizing_test::kit_width [dict get $load width]] \
            [list l [dict get $load length]]] \
        [sizing_test::expect $devices XG\[PN\]* sky130_fd_pr__res_xhigh_po_[sizing_test::kit_width [dict get $gate width]] \
            [list l [dict get $gate length]]]
} -match regexp -result {^1 1 2 4 \d+ \d+$}

test sizing-schematic-units {each load and gate resistor is drawn from the units that sizes.tcl gives} -body {
    lassign [sizing_test::sizes] sizes
    set devices [sizing_test::instances]
    set counts {}
    foreach {pattern key} {XLP* load XLN* load XGP* gate XGN* gate} {
        set count [llength [lmap name [dict keys $devices] {
            if {[string match $pattern $name]} {set name} else continue
        }]]
        lappend counts [expr {$count == [dict get $sizes $key units]}]
    }
    set counts
} -result {1 1 1 1}

test sizing-operating-point-file {operating_point.spice carries the common mode and reference of sizes.tcl} -body {
    lassign [sizing_test::sizes] sizes
    set text [spice::read_text [file join $sizing_test::block operating_point.spice]]
    list [regexp -line "^\\.param vcm_in=[dict get $sizes vcm_in]$" $text] \
        [regexp -line "^\\.param ibias_ua=[dict get $sizes ibias_ua]$" $text] \
        [string match "* Generated by *" $text]
} -result {1 1 1}

# The committed sizes are what the script makes of the committed table
test sizing-fresh {a fresh run of the sizing script writes the committed sizes and operating point} -body {
    lassign [sizing_test::fresh_run] status output
    if {$status != 0} {
        error "the sizing script failed: $output"
    }
    set differ {}
    foreach name {sizes.tcl operating_point.spice} {
        set committed [spice::read_text [file join $sizing_test::block $name]]
        set fresh [spice::read_text [file join $sizing_test::fresh $name]]
        if {$committed ne $fresh} {
            lappend differ $name
        }
    }
    set differ
} -result {}

# The device table as the sizing reads it

test sizing-table-good {the committed device table reads} -body {
    sizing_test::read_table $sizing_test::table
} -result ok

test sizing-table-missing {a missing device table fails} -body {
    sizing_test::read_table [file join $sizing_test::work no_table.tcl]
} -match glob -result {*cannot read*}

test sizing-table-garbled {a garbled device table fails} -body {
    sizing_test::read_table [file join $sizing_test::cases sizing_table_garbled.tcl]
} -match glob -result {device table *}

test sizing-table-no-pelgrom {a table without its Pelgrom coefficients fails} -body {
    sizing_test::read_table [sizing_test::edited_table {{rename pelgrom} mismatch}]
} -match glob -result {*has no pelgrom*}

test sizing-table-no-lvt {a table without the quad's device fails} -body {
    sizing_test::read_table [sizing_test::edited_table {{rename nfet_01v8_lvt} nfet_lvt}]
} -match glob -result {*nfet_01v8_lvt*}

# Each bound the equations rely on, just past and just inside
set sizing_test::entry {nfet_01v8 tt -10 0.15 2}
foreach {name key past inside} {
    vt_high vt {first 1.2001} {first 1.1999}
    vt_low vt {first 0.0999} {first 0.1001}
    n_high n {first 2.5001} {first 2.4999}
    n_low n {first 0.9999} {first 1.0001}
    k_zero k 0 1e-9
    vdsat_slope vdsat {first 0} {first 1e-6}
    eta_low eta -0.0001 0
    eta_high eta 0.3001 0.2999
} {
    set path [concat $sizing_test::entry $key]
    test sizing-table-past-$name "the device table's $name just past its bound fails" -body {
        sizing_test::read_table [sizing_test::edited_table [list $path $past]]
    } -match glob -result {device table*}

    test sizing-table-inside-$name "the device table's $name just inside its bound reads" -body {
        sizing_test::read_table [sizing_test::edited_table [list $path $inside]]
    } -result ok
}

foreach {name path past inside} {
    vdsat_offset {nfet_01v8 tt -10 0.15 2 vdsat} {0.35 -0.0001} {0.35 0}
    rsheet {res_xhigh_po tt 27 rsheet} 0 1
    a_vt {pelgrom lvt_l250 a_vt} 0 0.001
    a_r {pelgrom r_w1410 a_r} 0 0.001
    cox {nfet_01v8_lvt tt 27 0.25 caps cox} 0 0.001
    cov {nfet_01v8 ff 85 0.15 caps cov} 0 0.001
} {
    test sizing-table-past-$name "the device table's $name just past its bound fails" -body {
        sizing_test::read_table [sizing_test::edited_table [list $path $past]]
    } -match glob -result {device table*}

    test sizing-table-inside-$name "the device table's $name just inside its bound reads" -body {
        sizing_test::read_table [sizing_test::edited_table [list $path $inside]]
    } -result ok
}

# Refusals that name the row

test sizing-script-bad-option {the script refuses an unknown option} -body {
    sizing_test::run_script -nokit x
} -match glob -result {1 *unknown option -nokit*}

test sizing-script-missing-table {the script fails on a missing table and writes nothing} -body {
    set out [file join $sizing_test::work out_missing]
    file mkdir $out
    lassign [sizing_test::run_script -devices [file join $sizing_test::work none.tcl] -out $out] status output
    list $status [string match *cannot\ read* $output] [llength [glob -nocomplain -directory $out *]]
} -result {1 1 0}

# The lvt threshold mismatch three times the table's
test sizing-row-mismatch {a quad with three times the threshold mismatch is refused by the mismatch row} -body {
    set data [sizing_test::table_dict]
    set edits {}
    foreach kind {lvt_l150 lvt_l250} {
        lappend edits [list pelgrom $kind a_vt] [expr {3.0 * [dict get $data pelgrom $kind a_vt]}]
    }
    sizing_test::search_alone [sizing_test::edited_table $edits]
} -match glob -result {no design meets row mc_yield*}

# The quad's overlap capacitance twice the table's at every corner
test sizing-row-capacitance {a quad with twice the overlap capacitance is refused by the capacitance row} -body {
    lassign [sizing_test::sizes] sizes
    set length [dict get $sizes quad length]
    set data [sizing_test::table_dict]
    set edits {}
    foreach process {tt ss ff} {
        foreach temp {-10 27 85} {
            set path [list nfet_01v8_lvt $process $temp $length caps cov]
            lappend edits $path [expr {2.0 * [dict get $data {*}$path]}]
        }
    }
    sizing_test::search_alone [sizing_test::edited_table $edits]
} -match glob -result {no design passes the screening: input_capacitance*}

cleanupTests
catch {sizing_test::fresh_run}
spice::finish_cases ::sizing_test
