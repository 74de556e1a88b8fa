# Device table for the Gilbert-cell detector's sizing
#   tclsh tools/devices.tcl    (make device-table) writes blocks/gilbert_pd/devices.tcl

namespace eval devices {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root blocks gilbert_pd devices.sp]
    variable mismatch_deck [file join $root blocks gilbert_pd devices_mismatch.sp]
    variable target [file join $root blocks gilbert_pd devices.tcl]

    variable processes {tt ss ff}
    variable temps {-10 27 85}

    # Resistor and capacitor corner of each process, as the sign-off pairs
    # them. The kit's .lib ss and ff sections keep both nominal, so the runs
    # include the corner files themselves instead of a .lib section.
    variable rescap {tt typical ss high ff low}

    # Instance keys in the decks are prefix_lNNN_wNNNN, lengths and widths in nm
    variable fets {
        nfet_01v8     {prefix n   lengths {0.15 0.18 0.25 0.5 1.0} widths {1 2 4}}
        nfet_01v8_lvt {prefix lvt lengths {0.15 0.2 0.25} widths {0.63 1 2 3 5}}
    }
    variable cap_width 2

    # Bias of the sweeps, as devices.sp sets it. The sweeps at drains give
    # eta, and their strings must match the deck's loop.
    variable vds 0.6
    variable drains {0.25 1.0}
    variable vsbs {0 0.2 0.4 0.6 0.8}
    variable cap_vsb 0.3
    variable cgg_vgs 1.8

    # Fit windows, current densities in uA per um of finger width. Over 0.2
    # to 60 uA/um the EKV form misses long nfet_01v8 by up to 18 % at 85 C,
    # because their mobility falls at the high overdrive that 60 uA/um takes
    # there, so those lengths are fitted up to the densities where the tail
    # mirror works instead.
    variable fit_range {0.2 60}
    variable fit_ranges {
        nfet_01v8 {0.5 {0.2 30} 1.0 {0.2 20}}
    }
    variable overdrive_range {0.1 0.5}
    variable densities {0.2 0.5 1 2 5 10 20 60}
    variable cov_density 10

    # The drain fit stops where vdsat comes within 0.1 V of the drain.
    # Closer in, the kit's smooth vdseff and length modulation take current
    # off that no threshold shift describes, and a fit up to vdsat itself
    # misses by up to 36 % at tt.
    variable saturation_margin 0.1

    # Bounds past which a fit fails
    variable ekv_bound 0.10
    variable vdsat_bound 0.02
    variable line_bound 1e-3
    variable kit_bound 0.005
    variable min_points 8

    # The drain fit's bound. At L 0.15 and nfet_01v8 L 0.18 one threshold
    # shift cannot follow weak and strong inversion at once. Weak inversion
    # gains less current from 0.6 to 1.0 V, strong inversion loses more
    # towards 0.25 V, so those lengths have their own bound.
    variable eta_bound 0.15
    variable eta_bounds {
        nfet_01v8     {0.15 0.35 0.18 0.20}
        nfet_01v8_lvt {0.15 0.25}
    }

    # res_xhigh_po, lengths in um. rsheet and the common dw come from the widths
    # at or above 0.69 um, where the kit's body width is w - dw exactly.
    variable res_widths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}
    variable res_lengths {1 2 4 8 16}
    variable common_dw_from 0.69
    variable frequency 500e6

    # Mismatch samples, tt_mm at 27 C
    variable seeds {101 202 303}
    variable samples_per_seed 200
    variable mismatch_ua 10.0
    variable mismatch_kinds {
        n_l150   {device nfet_01v8     length 0.15 width 2}
        lvt_l150 {device nfet_01v8_lvt length 0.15 width 2}
        lvt_l250 {device nfet_01v8_lvt length 0.25 width 2}
        r_w1410  {device res_xhigh_po  length 4    width 1.41}
    }

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable jobs [exec nproc]
}

proc devices::fail {message} {
    return -code error -errorcode {DEVICES} "devices: $message"
}

proc devices::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc devices::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc devices::library {} {
    global env
    set pdk /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk $env(PDK_ROOT)
    }
    set path [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        fail "no model library at $path"
    }
    return $path
}

proc devices::fet_key {prefix length width} {
    return [format %s_l%d_w%d $prefix [expr {round($length * 1000)}] \
        [expr {round($width * 1000)}]]
}

proc devices::res_key {kind width length} {
    return [format %s_w%d_l%d $kind [expr {round($width * 1000)}] \
        [expr {round($length * 1000)}]]
}

# The kit's model lines for a process with its resistor and capacitor
# corner, in the order of the kit's own .lib sections
proc devices::models {process} {
    variable rescap
    if {![dict exists $rescap $process]} {
        fail "no resistor and capacitor corner for process $process"
    }
    set corner [dict get $rescap $process]
    set parameters [expr {$corner eq "typical" ? "nom" : $corner}]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    set files [list continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$parameters.spice continuous/parameters_cap_$parameters.spice]
    foreach kind {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$kind.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${corner}__cap_$corner.spice rescap/res_${corner}__cap_${corner}__lin.spice
    set combined [file dirname [library]]
    foreach file $files {
        set path [file join $combined $file]
        if {![file readable $path]} {
            fail "no kit file at $path"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# A deck as the driver runs it: the title, the model lines, any further
# lines, then the deck's body
proc devices::assemble {path models {extra {}}} {
    set text [read_text $path]
    set end [string first \n $text]
    if {$end < 0} {
        fail "$path has no body"
    }
    set lines [list [string range $text 0 [expr {$end - 1}]] {*}$models]
    lappend lines {*}$extra [string range $text [expr {$end + 1}] end]
    return [join $lines \n]
}

# Runs decks, at most jobs at once, each in its own folder. runs is a list
# of {name deck}. Returns name -> {status folder log errors}.
proc devices::run_decks {runs} {
    variable jobs
    variable pool_done
    variable pool_status
    set pool_status [dict create]
    set folders [dict create]
    set waiting $runs
    set running 0
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $jobs} {
            set waiting [lassign $waiting run]
            lassign $run name text
            set folder [exec mktemp -d]
            dict set folders $name $folder
            write_text [file join $folder run.sp] $text
            write_text [file join $folder .spiceinit] "set num_threads=1\n"
            set here [pwd]
            cd $folder
            try {
                set channel [open |[list sh -c {exec ngspice -b run.sp </dev/null >run.log 2>run.err}] r]
            } finally {
                cd $here
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list devices::run_end $channel $name]
            incr running
        }
        set pool_done ""
        vwait devices::pool_done
        incr running -1
    }

    set results [dict create]
    dict for {name folder} $folders {
        set log ""
        set errors ""
        catch {set log [read_text [file join $folder run.log]]}
        catch {set errors [read_text [file join $folder run.err]]}
        dict set results $name [dict create status [dict get $pool_status $name] \
            folder $folder log $log errors $errors]
    }
    return $results
}

proc devices::run_end {channel name} {
    variable pool_done
    variable pool_status
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error {message} {
        set status -1
    }
    dict set pool_status $name $status
    set pool_done $name
}

# The log of a clean run, else an error naming the run and quoting its errors
proc devices::check_run {name result} {
    set lines [split "[dict get $result log]\n[dict get $result errors]" \n]
    set errors [lsearch -all -inline -nocase -regexp $lines {\merrors?\M}]
    set status [dict get $result status]
    if {$status != 0 || [llength $errors] > 0} {
        set quoted [join [lrange $errors 0 4] {; }]
        fail "run $name failed (status $status, folder [dict get $result folder]): $quoted"
    }
    return [dict get $result log]
}

# Figure lines "quantity key temp = values". Any line that starts with a
# quantity word and does not parse in full fails, and so does a repeat.
proc devices::parse_log {text run quantities} {
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        set word [lindex [split [string trimleft $line] " "] 0]
        if {$word ni $quantities} continue
        if {![regexp {^(\w+) (\S+) (-?[0-9]+) = (.+)$} $line -> quantity key temp values]} {
            fail "unparsed figure line in run $run: '$line'"
        }
        set numbers {}
        foreach value [split [string trim $values] " "] {
            if {$value eq ""} continue
            if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]
                || ![string is double -strict $value]} {
                fail "unparsed value '$value' in run $run: $quantity $key at $temp C"
            }
            lappend numbers [expr {double($value)}]
        }
        if {[dict exists $figures $quantity $key $temp]} {
            fail "figure $quantity $key at $temp C printed twice in run $run"
        }
        dict set figures $quantity $key $temp $numbers
    }
    return $figures
}

proc devices::figure {figures run quantity key temp {count ""}} {
    if {![dict exists $figures $quantity $key $temp]} {
        fail "missing figure $quantity $key at $temp C in run $run"
    }
    set values [dict get $figures $quantity $key $temp]
    if {$count ne "" && [llength $values] != $count} {
        fail "figure $quantity $key at $temp C in run $run has [llength $values] values, expected $count"
    }
    return $values
}

# Every figure that one process run must print, by the configuration above
proc devices::collect_process {text run} {
    variable fets
    variable temps
    variable cap_width
    variable vsbs
    variable res_widths
    variable res_lengths
    variable drains
    set figures [parse_log $text $run \
        {sweep id vdsat eta_sweep eta_id eta_vdsat id_cap cgs cgb cgdo cgg ohm farad}]

    set data [dict create]
    foreach temp $temps {
        set vgs [figure $figures $run sweep vgs $temp]
        set vsb [figure $figures $run sweep vsb $temp [llength $vgs]]
        set steps [expr {[llength $vgs] / [llength $vsbs]}]
        if {$steps < 2 || $steps * [llength $vsbs] != [llength $vgs]} {
            fail "sweep vgs at $temp C in run $run has [llength $vgs] values, not a whole sweep for each of $vsbs"
        }
        foreach level $vsbs index [lsearch -all $vsbs *] {
            foreach value [lrange $vsb [expr {$index * $steps}] [expr {($index + 1) * $steps - 1}]] {
                if {abs($value - $level) > 1e-6} {
                    fail "sweep vsb at $temp C in run $run does not step through $vsbs"
                }
            }
        }
        set gates [lrange $vgs 0 [expr {$steps - 1}]]
        dict set data $temp gates $gates
        foreach drain $drains {
            foreach value [figure $figures $run eta_sweep vds$drain $temp [llength $vgs]] {
                if {abs($value - $drain) > 1e-6} {
                    fail "eta_sweep vds$drain at $temp C in run $run is not held at $drain V"
                }
            }
        }
        set cap_gates [figure $figures $run sweep vgs_cap $temp]
        dict set data $temp cap_gates $cap_gates

        dict for {device spec} $fets {
            set prefix [dict get $spec prefix]
            foreach length [dict get $spec lengths] {
                foreach width [dict get $spec widths] {
                    set key [fet_key $prefix $length $width]
                    set id [figure $figures $run id $key $temp [llength $vgs]]
                    set vdsat [figure $figures $run vdsat $key $temp [llength $vgs]]
                    set curves {}
                    foreach index [lsearch -all $vsbs *] {
                        set first [expr {$index * $steps}]
                        set last [expr {$first + $steps - 1}]
                        lappend curves [lrange $id $first $last]
                    }
                    dict set data $temp $device $length $width currents $curves
                    dict set data $temp $device $length $width vdsat [lrange $vdsat 0 [expr {$steps - 1}]]
                    foreach drain $drains {
                        set sweep [dict create]
                        foreach quantity {id vdsat} {
                            set values [figure $figures $run eta_$quantity ${key}_vds$drain $temp [llength $vgs]]
                            dict set sweep $quantity [lmap index [lsearch -all $vsbs *] {
                                lrange $values [expr {$index * $steps}] [expr {($index + 1) * $steps - 1}]
                            }]
                        }
                        dict set data $temp $device $length $width drains $drain $sweep
                    }
                }
                set key [fet_key $prefix $length $cap_width]
                set count [llength $cap_gates]
                set caps [dict create]
                foreach quantity {id_cap cgs cgb cgdo} {
                    dict set caps $quantity [figure $figures $run $quantity $key $temp $count]
                }
                dict set caps cgg [lindex [figure $figures $run cgg $key $temp 1] 0]
                dict set data $temp $device $length caps $caps
            }
        }

        foreach {name width} $res_widths {
            foreach length $res_lengths {
                set ohm [figure $figures $run ohm [res_key r $width $length] $temp 1]
                set farad [figure $figures $run farad [res_key c $width $length] $temp 1]
                dict set data $temp res $width $length [list [lindex $ohm 0] [lindex $farad 0]]
            }
        }
    }
    return $data
}

# Samples of each mismatch kind from one seed's run
proc devices::collect_mismatch {text run} {
    variable mismatch_kinds
    variable samples_per_seed
    set figures [parse_log $text $run {volt}]
    set data [dict create]
    foreach kind [dict keys $mismatch_kinds] {
        dict set data $kind [figure $figures $run volt $kind 27 $samples_per_seed]
    }
    return $data
}

# Linear algebra

# Solves a x = b for a small dense system, rows of a as lists
proc devices::solve {a b} {
    set size [llength $b]
    for {set row 0} {$row < $size} {incr row} {
        lset a $row [concat [lindex $a $row] [lindex $b $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $a $row $column]) > abs([lindex $a $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $column]) < 1e-300} {
            error "singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $a $pivot]
            lset a $pivot [lindex $a $column]
            lset a $column $swap
        }
        set top [lindex $a $column]
        set head [lindex $top $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set line [lindex $a $row]
            set factor [expr {[lindex $line $column] / $head}]
            if {$factor == 0} continue
            for {set k $column} {$k <= $size} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $top $k]}]
            }
            lset a $row $line
        }
    }
    set x [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set line [lindex $a $row]
        set sum [lindex $line $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $line $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $line $row]}]
    }
    return $x
}

# Least-squares line through points {x y}: returns {slope intercept worst}
# with the worst absolute residual
proc devices::line_fit {points} {
    set count [llength $points]
    if {$count < 2} {
        error "a line needs two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$count * $sxx - $sx * $sx}]
    set slope [expr {($count * $sxy - $sx * $sy) / $det}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set residual [expr {abs($slope * $x + $intercept - $y)}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [list $slope $intercept $worst]
}

# Drain current

proc devices::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# ln(1 + exp(x)) and its derivative over itself, both safe at large |x|
proc devices::softplus {x} {
    if {$x > 35} {
        return [list $x [expr {1.0 / $x}]]
    }
    if {$x < -35} {
        return [list [expr {exp($x)}] 1.0]
    }
    set f [expr {log(1.0 + exp($x))}]
    set sigma [expr {1.0 / (1.0 + exp(-$x))}]
    return [list $f [expr {$sigma / $f}]]
}

proc devices::ekv_current {k n vt ratio ut vgs} {
    set x [expr {($vgs - $vt) / (2.0 * $n * $ut)}]
    set f [lindex [softplus $x] 0]
    return [expr {2.0 * $n * $k * $ratio * $ut * $ut * $f * $f}]
}

# Gate-source voltage at a drain current, by inverting the EKV form
proc devices::ekv_gate {k n vt ratio ut current} {
    set f [expr {sqrt($current / (2.0 * $n * $k * $ratio * $ut * $ut))}]
    if {$f > 35} {
        set x $f
    } else {
        set x [expr {log(exp($f) - 1.0)}]
    }
    return [expr {$vt + 2.0 * $n * $ut * $x}]
}

# Levenberg-Marquardt fit of ln(I) for curves that share k or not. curves is
# a list of point lists {vgs current}. Returns {k n vt worst}, k one value
# when shared and a list otherwise, worst the largest |I_fit / I - 1|.
proc devices::ekv_fit {curves ratio ut shared} {
    set count [llength $curves]
    set k_count [expr {$shared ? 1 : $count}]
    set size [expr {$k_count + 2 * $count}]

    # start from n 1.3 and k 200 uA/V^2, each vt through the curve's middle point
    set params {}
    for {set j 0} {$j < $k_count} {incr j} {
        lappend params [expr {log(200e-6)}]
    }
    foreach curve $curves {
        lassign [lindex $curve [expr {[llength $curve] / 2}]] vgs current
        set vt [ekv_gate 200e-6 1.3 0.0 $ratio $ut $current]
        lappend params 1.3 [expr {$vgs - $vt}]
    }
    set scale [expr {log(2.0 * $ratio * $ut * $ut)}]

    set lambda 1e-3
    set cost [ekv_cost $curves $params $scale $ut $k_count]
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set normal {}
        for {set row 0} {$row < $size} {incr row} {
            lappend normal [lrepeat $size 0.0]
        }
        set gradient [lrepeat $size 0.0]
        set j 0
        foreach curve $curves {
            set kk [expr {$shared ? 0 : $j}]
            set ni [expr {$k_count + 2 * $j}]
            set vi [expr {$ni + 1}]
            set lnk [lindex $params $kk]
            set n [lindex $params $ni]
            set vt [lindex $params $vi]
            foreach point $curve {
                lassign $point vgs current
                set x [expr {($vgs - $vt) / (2.0 * $n * $ut)}]
                lassign [softplus $x] f ratio_f
                set residual [expr {$scale + $lnk + log($n) + 2.0 * log($f) - log($current)}]
                set dn [expr {(1.0 - 2.0 * $x * $ratio_f) / $n}]
                set dvt [expr {-$ratio_f / ($n * $ut)}]
                set indices [list $kk $ni $vi]
                set partials [list 1.0 $dn $dvt]
                foreach a $indices pa $partials {
                    lset gradient $a [expr {[lindex $gradient $a] + $pa * $residual}]
                    foreach b $indices pb $partials {
                        lset normal $a $b [expr {[lindex $normal $a $b] + $pa * $pb}]
                    }
                }
            }
            incr j
        }

        set improved 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set a 0} {$a < $size} {incr a} {
                lset damped $a $a [expr {[lindex $normal $a $a] * (1.0 + $lambda)}]
            }
            set step [solve $damped [lmap g $gradient {expr {-$g}}]]
            set trial [lmap p $params s $step {expr {$p + $s}}]
            set bad 0
            for {set j 0} {$j < $count} {incr j} {
                if {[lindex $trial [expr {$k_count + 2 * $j}]] <= 0.2} {
                    set bad 1
                }
            }
            if {!$bad} {
                set trial_cost [ekv_cost $curves $trial $scale $ut $k_count]
                if {$trial_cost < $cost} {
                    set change [expr {($cost - $trial_cost) / max($cost, 1e-300)}]
                    set params $trial
                    set cost $trial_cost
                    set lambda [expr {max($lambda / 3.0, 1e-9)}]
                    set improved 1
                    break
                }
            }
            set lambda [expr {$lambda * 5.0}]
        }
        if {!$improved || $change < 1e-12} {
            break
        }
    }

    set worst 0.0
    set j 0
    foreach curve $curves {
        set kk [expr {$shared ? 0 : $j}]
        set lnk [lindex $params $kk]
        set n [lindex $params [expr {$k_count + 2 * $j}]]
        set vt [lindex $params [expr {$k_count + 2 * $j + 1}]]
        foreach point $curve {
            lassign $point vgs current
            set x [expr {($vgs - $vt) / (2.0 * $n * $ut)}]
            set f [lindex [softplus $x] 0]
            set error [expr {abs(exp($scale + $lnk + log($n) + 2.0 * log($f)) / $current - 1.0)}]
            if {$error > $worst} {
                set worst $error
            }
        }
        incr j
    }
    set ks [lmap lnk [lrange $params 0 [expr {$k_count - 1}]] {expr {exp($lnk)}}]
    set ns {}
    set vts {}
    for {set j 0} {$j < $count} {incr j} {
        lappend ns [lindex $params [expr {$k_count + 2 * $j}]]
        lappend vts [lindex $params [expr {$k_count + 2 * $j + 1}]]
    }
    return [list [expr {$shared ? [lindex $ks 0] : $ks}] $ns $vts $worst]
}

proc devices::ekv_cost {curves params scale ut k_count} {
    set cost 0.0
    set j 0
    foreach curve $curves {
        set lnk [lindex $params [expr {$k_count == 1 ? 0 : $j}]]
        set n [lindex $params [expr {$k_count + 2 * $j}]]
        set vt [lindex $params [expr {$k_count + 2 * $j + 1}]]
        set offset [expr {$scale + $lnk + log($n)}]
        foreach point $curve {
            lassign $point vgs current
            set x [expr {($vgs - $vt) / (2.0 * $n * $ut)}]
            set f [lindex [softplus $x] 0]
            set residual [expr {$offset + 2.0 * log($f) - log($current)}]
            set cost [expr {$cost + $residual * $residual}]
        }
        incr j
    }
    return $cost
}

proc devices::range_of {device length} {
    variable fit_range
    variable fit_ranges
    if {[dict exists $fit_ranges $device $length]} {
        return [dict get $fit_ranges $device $length]
    }
    return $fit_range
}

# Points of a sweep whose current density lies in the fit range
proc devices::fit_points {gates currents width range} {
    lassign $range low high
    set points {}
    foreach vgs $gates current $currents {
        set density [expr {$current / $width * 1e6}]
        if {$density >= $low && $density <= $high} {
            lappend points [list $vgs $current]
        }
    }
    return $points
}

proc devices::judge_ekv {name worst} {
    variable ekv_bound
    if {$worst > $ekv_bound} {
        fail [format "EKV fit of %s misses by %.1f %%, past the %.0f %% bound" $name \
            [expr {100 * $worst}] [expr {100 * $ekv_bound}]]
    }
}

# One entry: n, vt and k at each vsb, the vdsat line and the residual.
# k is shared over vsb unless that misses the bound; then each vsb has its own.
proc devices::fit_entry {name gates curves vdsat length width temp range} {
    variable ekv_bound
    variable vsbs
    variable min_points
    variable overdrive_range
    variable vdsat_bound
    set ut [thermal_voltage $temp]
    set ratio [expr {double($width) / $length}]
    set selected {}
    foreach currents $curves vsb $vsbs {
        set points [fit_points $gates $currents $width $range]
        if {[llength $points] < $min_points} {
            fail "$name at vsb $vsb: only [llength $points] points in the fit range"
        }
        lappend selected $points
    }
    lassign [ekv_fit $selected $ratio $ut 1] k ns vts worst
    if {$worst > $ekv_bound} {
        lassign [ekv_fit $selected $ratio $ut 0] k ns vts worst
    }
    judge_ekv $name $worst

    # vdsat against the overdrive at vsb 0
    lassign $overdrive_range low high
    set vt [lindex $vts 0]
    set points {}
    foreach vgs $gates value $vdsat {
        set overdrive [expr {$vgs - $vt}]
        if {$overdrive >= $low - 1e-9 && $overdrive <= $high + 1e-9} {
            lappend points [list $overdrive $value]
        }
    }
    if {[llength $points] < 5} {
        fail "$name: only [llength $points] vdsat points at overdrives $low to $high V"
    }
    lassign [line_fit $points] slope intercept line_worst
    if {$line_worst > $vdsat_bound} {
        fail [format "vdsat line of %s misses by %.1f mV, past %.0f mV" $name \
            [expr {1e3 * $line_worst}] [expr {1e3 * $vdsat_bound}]]
    }
    return [dict create k $k n $ns vt $vts vdsat [list $slope $intercept] \
        residual $worst vdsat_residual $line_worst]
}

# Drain dependence

# The least density at which vdsat comes within the margin of the drain on
# any vsb curve of a sweep, or 1e300 where it never does
proc devices::saturated_limit {currents vdsats width drain} {
    variable saturation_margin
    set limit 1e300
    foreach curve $currents levels $vdsats {
        foreach current $curve vdsat $levels {
            set density [expr {$current / $width * 1e6}]
            if {$vdsat > $drain - $saturation_margin - 1e-9 && $density < $limit} {
                set limit $density
            }
        }
    }
    return $limit
}

proc devices::eta_bound_of {device length} {
    variable eta_bound
    variable eta_bounds
    if {[dict exists $eta_bounds $device $length]} {
        return [dict get $eta_bounds $device $length]
    }
    return $eta_bound
}

proc devices::judge_vds {name worst bound} {
    if {$worst > $bound} {
        fail [format "drain fit of %s misses by %.1f %%, past the %.0f %% bound" $name \
            [expr {100 * $worst}] [expr {100 * $bound}]]
    }
}

# eta of an entry fitted in ln(I) to the sweeps at other drains, with k, n
# and vt of the entry held: vt falls by eta (vds - the table's vds). drains
# is drain -> {id curves vdsat curves}, each curve per vsb. Each drain's
# range stops where vdsat comes within the margin of the drain. Returns eta,
# residual_vds (the worst |I_fit / I - 1| over the table's drain and these)
# and range_vds.
proc devices::fit_eta {name gates fit drains width length temp range} {
    variable vds
    variable vsbs
    variable min_points
    set ut [thermal_voltage $temp]
    set scale [expr {log(2.0 * double($width) / $length * $ut * $ut)}]
    set k [dict get $fit k]
    lassign $range low high

    # saturated points at each drain, per vsb
    set sets {}
    set ranges [dict create]
    dict for {drain sweep} $drains {
        set limit [saturated_limit [dict get $sweep id] [dict get $sweep vdsat] $width $drain]
        dict set ranges $drain [list $low [expr {min($high, $limit)}]]
        set curves {}
        foreach currents [dict get $sweep id] vsb $vsbs {
            set points {}
            foreach vgs $gates current $currents {
                set density [expr {$current / $width * 1e6}]
                if {$density >= $low && $density <= $high && $density < $limit} {
                    lappend points [list $vgs $current]
                }
            }
            if {[llength $points] < $min_points} {
                fail [format "%s at vds %s V, vsb %s: only %d saturated points in the fit range" \
                    $name $drain $vsb [llength $points]]
            }
            lappend curves $points
        }
        lappend sets [expr {$drain - $vds}] $curves
    }

    # Gauss-Newton in the one parameter, halving a step that does not help
    set eta 0.0
    lassign [eta_residuals $sets $fit $k $scale $ut $eta] cost worst gradient curvature
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        if {$curvature <= 0} {
            fail "$name: the drain sweeps do not move the current"
        }
        set step [expr {-$gradient / $curvature}]
        set moved 0
        for {set halving 0} {$halving < 30} {incr halving} {
            set trial [eta_residuals $sets $fit $k $scale $ut [expr {$eta + $step}]]
            if {[lindex $trial 0] <= $cost} {
                set eta [expr {$eta + $step}]
                lassign $trial cost worst gradient curvature
                set moved 1
                break
            }
            set step [expr {$step / 2.0}]
        }
        if {!$moved || abs($step) < 1e-9} {
            break
        }
    }
    set worst [expr {max($worst, [dict get $fit residual])}]
    return [dict create eta $eta residual_vds $worst range_vds $ranges]
}

# Cost, worst |I_fit / I - 1|, gradient and Gauss-Newton curvature in eta.
# sets is a list of {shift curves}, shift the drain less the table's vds.
proc devices::eta_residuals {sets fit k scale ut eta} {
    set cost 0.0
    set worst 0.0
    set gradient 0.0
    set curvature 0.0
    foreach {shift curves} $sets {
        foreach curve $curves n [dict get $fit n] vt [dict get $fit vt] index [lsearch -all [dict get $fit n] *] {
            set kk [expr {[llength $k] > 1 ? [lindex $k $index] : $k}]
            set offset [expr {$scale + log($kk) + log($n)}]
            set lowered [expr {$vt - $eta * $shift}]
            foreach point $curve {
                lassign $point vgs current
                lassign [softplus [expr {($vgs - $lowered) / (2.0 * $n * $ut)}]] f ratio_f
                set residual [expr {$offset + 2.0 * log($f) - log($current)}]
                set slope [expr {$shift * $ratio_f / ($n * $ut)}]
                set cost [expr {$cost + $residual * $residual}]
                set gradient [expr {$gradient + $slope * $residual}]
                set curvature [expr {$curvature + $slope * $slope}]
                set worst [expr {max($worst, abs(exp($residual) - 1.0))}]
            }
        }
    }
    return [list $cost $worst $gradient $curvature]
}

# Capacitances

# Value of ys at a density, linear in ln(density) between sweep points
proc devices::at_density {densities ys target name} {
    set previous ""
    foreach density $densities y $ys {
        if {$previous ne "" && $previous_density > 0 && $previous_density <= $target && $density >= $target} {
            set t [expr {log($target / $previous_density) / log($density / $previous_density)}]
            return [expr {$previous + $t * ($y - $previous)}]
        }
        set previous $y
        set previous_density $density
    }
    fail "$name never reaches $target uA/um"
}

proc devices::fit_caps {name caps length width} {
    variable densities
    variable cov_density
    set area [expr {$width * $length}]
    set sweep_densities [lmap current [dict get $caps id_cap] {expr {$current / $width * 1e6}}]
    set points {}
    foreach target $densities {
        set cgs [expr {-1e15 * [at_density $sweep_densities [dict get $caps cgs] $target $name] / $area}]
        set cgb [expr {-1e15 * [at_density $sweep_densities [dict get $caps cgb] $target $name] / $area}]
        if {$cgs <= 0 || $cgb <= 0} {
            fail "$name: cgs or cgb not positive at $target uA/um ($cgs, $cgb fF/um2)"
        }
        lappend points [list $target $cgs $cgb]
    }
    set cov [expr {1e15 * [at_density $sweep_densities [dict get $caps cgdo] $cov_density $name] / $width}]
    set cox [expr {1e15 * [dict get $caps cgg] / $area}]
    if {$cov <= 0 || $cox <= 0} {
        fail "$name: cox or cov not positive ($cox fF/um2, $cov fF/um)"
    }
    return [dict create cox $cox cov $cov cgs_cgb $points]
}

# res_xhigh_po

# Kit values from the model text: the body's length and width offsets, and
# the temperature coefficients of body and heads
proc devices::kit_resistor {} {
    set path [file join [file dirname [library]] continuous models_resistors.spice]
    set text [read_text $path]
    set start [string first ".subckt  sky130_fd_pr__res_xhigh_po " $text]
    set end [string first ".ends sky130_fd_pr__res_xhigh_po" $text $start]
    if {$start < 0 || $end < 0} {
        fail "no res_xhigh_po subcircuit in $path"
    }
    set body [string range $text $start $end]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp {leff = \{l-([0-9.]+)\}} $body -> dl]
        || ![regexp {weff = \{w-([0-9.]+)\+} $body -> dw]
        || ![regexp "model resbody r tc1 = \\{($number)-($number)\\*sw_sky130_fd_pr__res_xhigh_po_rs\\} tc2 = ($number) tnom = ($number)" \
            $body -> body_tc1 body_tc1_rs body_tc2 tnom]
        || ![regexp "model reshead r tc1 = ($number) tc2 = ($number)" $body -> head_tc1 head_tc2]} {
        fail "unparsed res_xhigh_po model text in $path"
    }
    return [dict create dl $dl dw $dw body_tc1 $body_tc1 body_tc1_rs $body_tc1_rs \
        body_tc2 $body_tc2 head_tc1 $head_tc1 head_tc2 $head_tc2 tnom $tnom]
}

# Per temperature: rsheet, dl, the common dw, and each width's own dw, end
# resistance and capacitance. values is width -> length -> {ohm farad}.
proc devices::fit_resistors {name values} {
    variable res_widths
    variable res_lengths
    variable line_bound
    variable common_dw_from
    variable frequency

    # slope and intercept of R against l, and C against l, at each width
    set lines [dict create]
    foreach {kit width} $res_widths {
        set ohm_points {}
        set farad_points {}
        foreach length $res_lengths {
            lassign [dict get $values $width $length] ohm farad
            lappend ohm_points [list $length $ohm]
            lappend farad_points [list $length [expr {$farad * 1e15}]]
        }
        lassign [line_fit $ohm_points] slope intercept worst
        foreach point $ohm_points {
            lassign $point length ohm
            set error [expr {abs(($slope * $length + $intercept) / $ohm - 1.0)}]
            if {$error > $line_bound} {
                fail [format "%s: R against l at w %s misses by %.3f %% at l %s" $name $width \
                    [expr {100 * $error}] $length]
            }
        }
        lassign [line_fit $farad_points] c_slope c_intercept
        foreach point $farad_points {
            lassign $point length femto
            set error [expr {abs(($c_slope * $length + $c_intercept) / $femto - 1.0)}]
            if {$error > $line_bound} {
                fail [format "%s: C against l at w %s misses by %.3f %% at l %s" $name $width \
                    [expr {100 * $error}] $length]
            }
        }
        dict set lines $width [list $slope $intercept $c_slope $c_intercept]
    }

    # 1/slope = (w - dw) / rsheet over the wide widths
    set points {}
    dict for {width line} $lines {
        if {$width >= $common_dw_from} {
            lappend points [list $width [expr {1.0 / [lindex $line 0]}]]
        }
    }
    lassign [line_fit $points] inverse offset
    set rsheet [expr {1.0 / $inverse}]
    set dw [expr {-$offset * $rsheet}]
    set own_dw [dict create]
    dict for {width line} $lines {
        dict set own_dw $width [expr {$width - $rsheet / [lindex $line 0]}]
        if {$width >= $common_dw_from && abs([dict get $own_dw $width] - $dw) > $line_bound} {
            fail [format "%s: body width offset at w %s is %.4f um against the common %.4f um" \
                $name $width [dict get $own_dw $width] $dw]
        }
    }

    # Intercepts: 2 rc / (w - dw + wc) - rsheet dl / (w - dw). Each end is
    # taken in the kit's form so that dl separates from the ends at all;
    # for a given wc the fit is linear in rc and dl, and wc is a golden-section
    # search.
    set low 0.0
    set high 10.0
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set cost_a [lindex [end_fit $lines $own_dw $rsheet $a] 2]
    set cost_b [lindex [end_fit $lines $own_dw $rsheet $b] 2]
    for {set step 0} {$step < 80} {incr step} {
        if {$cost_a < $cost_b} {
            set high $b
            set b $a
            set cost_b $cost_a
            set a [expr {$high - $golden * ($high - $low)}]
            set cost_a [lindex [end_fit $lines $own_dw $rsheet $a] 2]
        } else {
            set low $a
            set a $b
            set cost_a $cost_b
            set b [expr {$low + $golden * ($high - $low)}]
            set cost_b [lindex [end_fit $lines $own_dw $rsheet $b] 2]
        }
    }
    set wc [expr {($low + $high) / 2.0}]
    lassign [end_fit $lines $own_dw $rsheet $wc] rc dl cost worst
    if {$worst > $line_bound} {
        fail [format "%s: end fit of the intercepts misses by %.3f %% of the shortest resistor" \
            $name [expr {100 * $worst}]]
    }

    set widths [dict create]
    dict for {width line} $lines {
        lassign $line slope intercept c_slope c_intercept
        set body [expr {$width - [dict get $own_dw $width]}]
        set rend [expr {($intercept + $rsheet * $dl / $body) / 2.0}]
        dict set widths $width [dict create rend $rend dw [dict get $own_dw $width] \
            c_area [expr {$c_slope / $width}] c_length $c_slope c_ends $c_intercept]
    }
    return [dict create rsheet $rsheet dl $dl dw $dw widths $widths]
}

# Linear fit of the intercepts for one wc: returns {rc dl cost worst}, worst
# relative to the width's shortest resistor
proc devices::end_fit {lines own_dw rsheet wc} {
    set s11 0.0; set s12 0.0; set s22 0.0; set t1 0.0; set t2 0.0
    set rows {}
    set shortest [::tcl::mathfunc::min {*}$::devices::res_lengths]
    dict for {width line} $lines {
        set body [expr {$width - [dict get $own_dw $width]}]
        set u [expr {2.0 / ($body + $wc)}]
        set v [expr {-$rsheet / $body}]
        set y [lindex $line 1]
        lappend rows [list $u $v $y [expr {[lindex $line 0] * $shortest + $y}]]
        set s11 [expr {$s11 + $u * $u}]
        set s12 [expr {$s12 + $u * $v}]
        set s22 [expr {$s22 + $v * $v}]
        set t1 [expr {$t1 + $u * $y}]
        set t2 [expr {$t2 + $v * $y}]
    }
    lassign [solve [list [list $s11 $s12] [list $s12 $s22]] [list $t1 $t2]] rc dl
    set cost 0.0
    set worst 0.0
    foreach row $rows {
        lassign $row u v y short
        set residual [expr {$rc * $u + $dl * $v - $y}]
        set cost [expr {$cost + $residual * $residual}]
        set worst [expr {max($worst, abs($residual / $short))}]
    }
    return [list $rc $dl $cost $worst]
}

# First-order coefficient about 27 C of a quantity at -10, 27 and 85 C: the
# slope of the parabola through the three points, over the value at 27 C
proc devices::tc1 {values} {
    lassign {-10.0 27.0 85.0} t0 t1 t2
    lassign $values y0 y1 y2
    set slope [expr {$y0 * ($t1 - $t2) / (($t0 - $t1) * ($t0 - $t2))
        + $y1 * (2 * $t1 - $t0 - $t2) / (($t1 - $t0) * ($t1 - $t2))
        + $y2 * ($t1 - $t0) / (($t2 - $t0) * ($t2 - $t1))}]
    return [expr {$slope / $y1}]
}

# Pelgrom coefficients

proc devices::spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

proc devices::pelgrom {samples} {
    variable mismatch_kinds
    variable mismatch_ua
    set result [dict create]
    dict for {kind spec} $mismatch_kinds {
        set values [dict get $samples $kind]
        set root_area [expr {sqrt([dict get $spec length] * [dict get $spec width])}]
        if {[dict get $spec device] eq "res_xhigh_po"} {
            set values [lmap volt $values {expr {$volt / ($mismatch_ua * 1e-6)}}]
            lassign [spread $values] mean sigma
            set coefficient [expr {100.0 * $sigma / $mean * $root_area}]
            set name a_r
        } else {
            lassign [spread $values] mean sigma
            set coefficient [expr {1e3 * $sigma * $root_area}]
            set name a_vt
        }
        if {!($sigma > 1e-9 * abs($mean))} {
            fail "no mismatch spread in the samples of $kind"
        }
        dict set result $kind [dict create $name $coefficient mean $mean sigma $sigma \
            samples [llength $values]]
    }
    return $result
}

# Whole table

proc devices::fit_process {process data} {
    variable fets
    variable temps
    variable cap_width
    variable res_widths
    set table [dict create]
    foreach temp $temps {
        set gates [dict get $data $temp gates]
        dict for {device spec} $fets {
            foreach length [dict get $spec lengths] {
                foreach width [dict get $spec widths] {
                    set name "$device L $length W $width $process $temp C"
                    set entry [dict get $data $temp $device $length $width]
                    set range [range_of $device $length]
                    set fit [fit_entry $name $gates [dict get $entry currents] \
                        [dict get $entry vdsat] $length $width $temp $range]
                    set drain [fit_eta $name $gates $fit [dict get $entry drains] \
                        $width $length $temp $range]
                    judge_vds $name [dict get $drain residual_vds] [eta_bound_of $device $length]
                    dict set table $device $temp $length $width [dict merge $fit $drain]
                }
                set name "$device L $length W $cap_width $process $temp C"
                set caps [dict get $data $temp $device $length caps]
                dict set table $device $temp $length caps \
                    [fit_caps $name $caps $length $cap_width]
            }
        }
        dict set table res_xhigh_po $temp \
            [fit_resistors "res_xhigh_po $process $temp C" [dict get $data $temp res]]
    }

    # temperature coefficients of the resistor
    set rsheets [lmap temp $temps {dict get $table res_xhigh_po $temp rsheet}]
    set coefficients [dict create rsheet [tc1 $rsheets]]
    foreach {kit width} $res_widths {
        set ends [lmap temp $temps {dict get $table res_xhigh_po $temp widths $width rend}]
        dict set coefficients rend $width [tc1 $ends]
    }
    dict set table res_xhigh_po tc1 $coefficients
    return $table
}

# The kit text's first-order coefficients about 27 C, the body's at rsheet
proc devices::kit_coefficients {kit rsheet} {
    set offset [expr {27.0 - [dict get $kit tnom]}]
    set body_tc1 [expr {[dict get $kit body_tc1] - [dict get $kit body_tc1_rs] * $rsheet}]
    set result [dict create]
    foreach {name tc1 tc2} [list body $body_tc1 [dict get $kit body_tc2] \
            head [dict get $kit head_tc1] [dict get $kit head_tc2]] {
        dict set result $name [expr {($tc1 + 2.0 * $tc2 * $offset)
            / (1.0 + $tc1 * $offset + $tc2 * $offset * $offset)}]
    }
    return $result
}

proc devices::check_kit {tables kit} {
    variable kit_bound
    variable processes
    variable temps
    foreach process $processes {
        foreach temp $temps {
            foreach quantity {dl dw} {
                set fitted [dict get $tables $process res_xhigh_po $temp $quantity]
                set model [dict get $kit $quantity]
                if {abs($fitted - $model) > $kit_bound} {
                    fail [format "res_xhigh_po %s %s C: fitted %s %.4f um against the kit's %s um" \
                        $process $temp $quantity $fitted $model]
                }
            }
        }
    }
}

# Output

proc devices::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        fail "not a finite number: $value"
    }
    return [format %.5g $value]
}

proc devices::numbers {values} {
    return [join [lmap value $values {number $value}] " "]
}

proc devices::format_table {tables pelgrom kit} {
    variable fets
    variable processes
    variable temps
    variable vds
    variable vsbs
    variable cap_vsb
    variable cgg_vgs
    variable fit_range
    variable overdrive_range
    variable densities
    variable cov_density
    variable cap_width
    variable res_widths
    variable res_lengths
    variable frequency
    variable seeds
    variable samples_per_seed
    variable ekv_bound
    variable mismatch_ua
    variable fit_range
    variable fit_ranges
    variable drains
    variable saturation_margin
    variable eta_bound
    variable eta_bounds
    variable rescap

    set per_vsb 0
    dict for {process table} $tables {
        dict for {device spec} $fets {
            foreach temp $temps {
                foreach length [dict get $spec lengths] {
                    foreach width [dict get $spec widths] {
                        if {[llength [dict get $table $device $temp $length $width k]] > 1} {
                            incr per_vsb
                        }
                    }
                }
            }
        }
    }

    set lines {}
    set ranges [join [lmap {device spec} $fit_ranges {
        join [lmap {length range} $spec {format "%s to %s for %s L %s" {*}$range $device $length}] " and "
    }] " and "]
    set pairs [join [lmap {process corner} $rescap {format "%s with %s" $process $corner}] ", "]
    set bounds [join [lmap {device spec} $eta_bounds {
        join [lmap {length bound} $spec {format "%s for %s L %s" $bound $device $length}] ", "
    }] ", "]
    lappend lines "# Generated by make devices (tools/devices.tcl) from blocks/gilbert_pd/devices.sp; do not edit"
    lappend lines "# Models: the kit's corner files, each process with the resistor and capacitor corner"
    lappend lines "#   that the sign-off pairs it with ($pairs),"
    lappend lines "#   so rsheet, rend and the res_xhigh_po capacitance move with the process. pelgrom uses"
    lappend lines "#   the kit's tt_mm section."
    lappend lines "# FETs: one finger of drawn width w and length l (um), source at ground, bulk at -vsb."
    lappend lines "# Keys: device, process, temp (C), length, then width or caps, as listed in fets."
    lappend lines "# Drain current at vds $vds V, fitted in ln(I) over the length's range (uA/um):"
    lappend lines "#   I = 2 n k (w/l) UT^2 ln^2(1 + exp((vgs - vt) / (2 n UT))), UT = kT/q at temp"
    set count [expr {$per_vsb ? "$per_vsb entries in this table" : "none in this table"}]
    lappend lines "#   n and vt (V): one of each per vsb of conditions (V). k (A/V^2) is shared over vsb;"
    lappend lines "#   an entry whose shared fit missed carries one k per vsb ($count)."
    lappend lines "#   range (uA/um): [lindex $fit_range 0] to [lindex $fit_range 1], but $ranges,"
    lappend lines "#   because the form misses long devices at high overdrive."
    lappend lines "#   residual: largest |I_fit / I - 1| of the entry (bound $ekv_bound)."
    lappend lines "# vdsat {a b}: BSIM vdsat (V) = a (vgs - vt) + b at vsb 0, vgs - vt [lindex $overdrive_range 0] to [lindex $overdrive_range 1] V."
    lappend lines "# eta (V/V): the threshold falls by eta a volt of drain voltage, Vt = vt - eta (vds - $vds),"
    lappend lines "#   fitted in ln(I) to the sweeps at vds [join $drains { and }] V and every vsb with k, n and vt held."
    lappend lines "#   range_vds: the range (uA/um) fitted at each of those drains. It stops where the BSIM"
    lappend lines "#   vdsat of any vsb comes within $saturation_margin V of the drain, so every point is in saturation."
    lappend lines "#   residual_vds: largest |I_fit / I - 1| over the entry's points at all three drains"
    lappend lines "#   (bound $eta_bound, but $bounds,"
    lappend lines "#   where weak inversion gains less current from 0.6 to 1.0 V and strong inversion loses"
    lappend lines "#   more towards 0.25 V than one threshold shift gives)."
    lappend lines "# caps at w $cap_width, from the ngspice op quantities of the BSIM4 instance, per drawn area w l:"
    lappend lines "#   cox (fF/um2): cgg at vgs $cgg_vgs V, vds 0, vsb 0."
    lappend lines "#   cov (fF/um): cgdo over w at $cov_density uA/um, vds $vds V, vsb $cap_vsb V."
    lappend lines "#   cgs_cgb: {uA/um cgs cgb}, -cgs and -cgb (fF/um2) at vds $vds V, vsb $cap_vsb V."
    lappend lines "# res_xhigh_po, kit subcircuits _0p35 to _5p73, DC runs at l [join $res_lengths {, }] um:"
    lappend lines "#   R = rsheet (l - dl) / (w - dw) + 2 rend, rsheet (Ohm/sq), dl and dw (um), rend (Ohm)."
    lappend lines "#   The common dw comes from w 0.69 to 5.73 um. Each width's own dw also covers 0.35 um,"
    lappend lines "#   where the kit narrows the body further. dl takes the ends in the kit's form"
    lappend lines "#   rc / (w - dw + wc). kit: dl and dw in the kit's model text."
    lappend lines "#   c_area (fF/um2) and c_length (fF/um): body capacitance to sub at [format %g [expr {$frequency / 1e6}]] MHz; c_ends (fF) at l = 0."
    lappend lines "#   tc1 (1/K): slope about 27 C over the value at 27 C, from the parabola through -10, 27"
    lappend lines "#   and 85 C. body_kit and head_kit are the model text's tc1 and tc2 taken about 27 C."
    lappend lines "#   ngspice drops tc1 and tc2 on the body resistor, whose value is an expression in v(),"
    lappend lines "#   so the simulated rsheet is flat over temperature (google/skywater-pdk issue 169)."
    lappend lines "# pelgrom: tt_mm, 27 C, seeds [join $seeds {, }] with $samples_per_seed samples each, every sample"
    lappend lines "#   at $mismatch_ua uA, m=1 mult=1. a_vt (mV um) from the spread of vgs at 5 uA/um with the"
    lappend lines "#   drain held at $vds V; a_r (% um) from the relative spread of R; sigma in V or Ohm."
    lappend lines ""
    lappend lines "set ::gilbert_devices \{"
    lappend lines "    conditions \{vds $vds vsb \{$vsbs\} cap_vsb $cap_vsb cap_width $cap_width drains \{$drains\} saturation_margin $saturation_margin\}"
    lappend lines "    processes \{$processes\}"
    lappend lines "    rescap \{$rescap\}"
    lappend lines "    temps \{$temps\}"
    set fet_lines "    fets \{"
    dict for {device spec} $fets {
        append fet_lines " $device \{lengths \{[dict get $spec lengths]\} widths \{[dict get $spec widths]\}\}"
    }
    lappend lines "$fet_lines \}"

    dict for {device spec} $fets {
        lappend lines "    $device \{"
        foreach process $processes {
            lappend lines "        $process \{"
            foreach temp $temps {
                lappend lines "            $temp \{"
                foreach length [dict get $spec lengths] {
                    lappend lines "                $length \{"
                    lappend lines "                    range \{[range_of $device $length]\}"
                    foreach width [dict get $spec widths] {
                        set fit [dict get $tables $process $device $temp $length $width]
                        set k [numbers [dict get $fit k]]
                        if {[llength $k] > 1} {
                            set k "\{$k\}"
                        }
                        set ranges [join [lmap {drain range} [dict get $fit range_vds] {
                            format "%s \{%s\}" $drain [numbers $range]
                        }] " "]
                        lappend lines [format "                    %s \{k %s n \{%s\} vt \{%s\} vdsat \{%s\} residual %s eta %s residual_vds %s range_vds \{%s\}\}" \
                            $width $k [numbers [dict get $fit n]] \
                            [numbers [dict get $fit vt]] [numbers [dict get $fit vdsat]] \
                            [format %.4f [dict get $fit residual]] [number [dict get $fit eta]] \
                            [format %.4f [dict get $fit residual_vds]] $ranges]
                    }
                    set caps [dict get $tables $process $device $temp $length caps]
                    set points [lmap point [dict get $caps cgs_cgb] {
                        format "\{%s\}" [numbers $point]
                    }]
                    lappend lines [format "                    caps \{cox %s cov %s cgs_cgb \{%s\}\}" \
                        [number [dict get $caps cox]] [number [dict get $caps cov]] [join $points " "]]
                    lappend lines "                \}"
                }
                lappend lines "            \}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }

    lappend lines "    res_xhigh_po \{"
    lappend lines [format "        kit \{dl %s dw %s\}" [dict get $kit dl] [dict get $kit dw]]
    lappend lines "        widths \{[dict values $res_widths]\}"
    foreach process $processes {
        lappend lines "        $process \{"
        set coefficients [dict get $tables $process res_xhigh_po tc1]
        set ends {}
        dict for {width value} [dict get $coefficients rend] {
            lappend ends $width [number $value]
        }
        set kit_tc [kit_coefficients $kit [dict get $tables $process res_xhigh_po 27 rsheet]]
        lappend lines [format "            tc1 \{rsheet %s rend \{%s\} body_kit %s head_kit %s\}" \
            [number [dict get $coefficients rsheet]] $ends [number [dict get $kit_tc body]] \
            [number [dict get $kit_tc head]]]
        foreach temp $temps {
            set fit [dict get $tables $process res_xhigh_po $temp]
            lappend lines [format "            %s \{rsheet %s dl %s dw %s widths \{" $temp \
                [number [dict get $fit rsheet]] [number [dict get $fit dl]] [number [dict get $fit dw]]]
            dict for {width values} [dict get $fit widths] {
                lappend lines [format "                %s \{rend %s dw %s c_area %s c_length %s c_ends %s\}" \
                    $width [number [dict get $values rend]] [number [dict get $values dw]] \
                    [number [dict get $values c_area]] [number [dict get $values c_length]] \
                    [number [dict get $values c_ends]]]
            }
            lappend lines "            \}\}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"

    variable mismatch_kinds
    lappend lines "    pelgrom \{"
    lappend lines "        conditions \{process tt_mm temp 27 seeds \{$seeds\} ua $mismatch_ua\}"
    dict for {kind spec} $mismatch_kinds {
        set values [dict get $pelgrom $kind]
        set name [expr {[dict exists $values a_vt] ? "a_vt" : "a_r"}]
        lappend lines [format "        %s \{device %s length %s width %s %s %s sigma %s samples %d\}" \
            $kind [dict get $spec device] [dict get $spec length] [dict get $spec width] \
            $name [number [dict get $values $name]] [number [dict get $values sigma]] \
            [dict get $values samples]]
    }
    lappend lines "    \}"
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Runs

proc devices::main {} {
    variable deck
    variable mismatch_deck
    variable target
    variable processes
    variable seeds
    variable mismatch_kinds
    set start [clock milliseconds]
    foreach path [list $deck $mismatch_deck] {
        if {![file readable $path]} {
            fail "no deck at $path"
        }
    }
    set kit [kit_resistor]

    set runs {}
    foreach process $processes {
        lappend runs [list $process [assemble $deck [models $process]]]
    }
    foreach seed $seeds {
        lappend runs [list mismatch_$seed [assemble $mismatch_deck [list ".lib [library] tt_mm"] \
            [list ".option seed=$seed"]]]
    }
    set results [run_decks $runs]
    puts [format "devices: %d runs in %.0f s" [llength $runs] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]

    set tables [dict create]
    foreach process $processes {
        set data [collect_process [check_run $process [dict get $results $process]] $process]
        dict set tables $process [fit_process $process $data]
    }
    check_kit $tables $kit
    set samples [dict create]
    foreach seed $seeds {
        set name mismatch_$seed
        dict for {kind values} [collect_mismatch [check_run $name [dict get $results $name]] $name] {
            dict lappend samples $kind {*}$values
        }
    }
    set coefficients [pelgrom $samples]

    write_text $target [format_table $tables $coefficients $kit]
    dict for {name result} $results {
        file delete -force [dict get $result folder]
    }
    report $tables $coefficients
    puts [format "devices: wrote blocks/gilbert_pd/devices.tcl in %.0f s" \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc devices::report {tables coefficients} {
    variable fets
    variable processes
    variable temps
    foreach process $processes {
        dict for {device spec} $fets {
            set worst 0.0
            set where ""
            set sum 0.0
            set count 0
            foreach temp $temps {
                foreach length [dict get $spec lengths] {
                    foreach width [dict get $spec widths] {
                        set residual [dict get $tables $process $device $temp $length $width residual]
                        set sum [expr {$sum + $residual}]
                        incr count
                        if {$residual > $worst} {
                            set worst $residual
                            set where "L $length W $width $temp C"
                        }
                    }
                }
            }
            set vdsat_worst [::tcl::mathfunc::max {*}[lmap temp $temps {
                ::tcl::mathfunc::max {*}[lmap length [dict get $spec lengths] {
                    ::tcl::mathfunc::max {*}[lmap width [dict get $spec widths] {
                        dict get $tables $process $device $temp $length $width vdsat_residual
                    }]
                }]
            }]]
            puts [format "devices: %s %-14s EKV residual mean %.1f %%, worst %.1f %% (%s); vdsat line within %.1f mV" \
                $process $device [expr {100 * $sum / $count}] [expr {100 * $worst}] $where \
                [expr {1e3 * $vdsat_worst}]]

            # drain fit, worst entry of each length
            set worsts {}
            foreach length [dict get $spec lengths] {
                set length_worst 0.0
                foreach temp $temps {
                    foreach width [dict get $spec widths] {
                        set length_worst [expr {max($length_worst,
                            [dict get $tables $process $device $temp $length $width residual_vds])}]
                    }
                }
                lappend worsts [format "L %s %.1f %%" $length [expr {100 * $length_worst}]]
            }
            puts "devices: $process [format %-14s $device] drain fit worst [join $worsts {, }]"
        }
        puts [format "devices: %s res_xhigh_po rsheet %.1f Ohm/sq at 27 C" $process \
            [dict get $tables $process res_xhigh_po 27 rsheet]]
    }
    dict for {kind values} $coefficients {
        dict for {name value} $values {
            if {$name in {a_vt a_r}} {
                puts [format "devices: %s %s %.3f from %d samples" $kind $name $value [dict get $values samples]]
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {devices::main} message]} {
        puts stderr $message
        exit 1
    }
}
