# Gilbert-cell phase detector: sizes from hand equations
#
#   tclsh blocks/gilbert_pd/sizing.tcl ?-devices FILE? ?-wiring FILE? ?-limits FILE? ?-out DIR?
#
# Reads the device table and the quad's wiring fit, searches the levers (tail
# current, quad length and fingers, lower pair, load and gate-resistor area)
# and writes sizes.tcl and operating_point.spice into DIR (default: here).

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Signals and bench conditions, as the benches drive them
    variable frequency 500e6
    variable in1_amplitude 0.181
    variable in2_amplitude 0.3
    variable ibias 20e-6
    variable low_supply 1.62

    # Parts the search does not move
    variable pair_device nfet_01v8
    variable quad_device nfet_01v8_lvt
    variable mirror {device nfet_01v8 length 1.0 width 4.0}
    variable kit_widths {0.35 0.69 1.41 2.85 5.73}
    variable min_res_length 0.5
    variable max_res_length 40.0
    variable quad_units 4
    variable quad_rows 4

    # Levers
    variable tail_ratios {6 8 10 12}
    # The node equations leave out the quad's drains. At L 0.15 the quad's
    # output conductance is four times that at 0.25, and a 20/0.15 quad's
    # schematic zero lay 2.9 degrees below their prediction, so the
    # search leaves that length out.
    variable quad_lengths {0.2 0.25}
    variable quad_devices {8 10 12 14 16 20 24}
    variable quad_fingers {1 2 3 4}
    variable pair_lengths {0.15 0.18}
    variable pair_finger_widths {1 2 4}
    variable pair_fingers {1 2 3}
    variable load_choices {{5.73 1} {5.73 2} {2.85 1} {2.85 2}}
    variable gate_choices {{1.41 1} {2.85 1} {5.73 1} {1.41 2} {2.85 2}}
    variable vcm_range {1.15 1.45 0.01}

    # Margins the sizing keeps on the rows it cannot measure itself yet
    variable margins {
        zero_deg 1.0
        drift_deg 0.3
        cin_ff 6.0
        gain_ua_per_rad 10.0
        idd_ua 50.0
    }
    variable straps_ff 3.0
    variable tail_floor 0.050
    variable quad_floor 0.050
    variable pair_floor 0.0
    variable sigma_aim 1.2
    variable metric_limit 4.0
    variable sigma_factor 2.1

    # Points a period in the time averages (a multiple of 4), and the steps
    # and periods of the common-source nodes' integration
    variable points 72
    variable node_steps 144
    variable node_periods 4

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Input

proc sizing::fail {message} {
    return -code error -errorcode {SIZING} $message
}

proc sizing::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The specification's limits and corners, from the locked limits file
proc sizing::read_limits {path} {
    set text [read_text $path]
    set corners [dict create]
    set rows [dict create]
    foreach block [lrange [split [string map {[[corner]] \x01 [[spec]] \x02} $text] \x01\x02] 1 end] {
        set fields [dict create]
        foreach line [split $block \n] {
            if {[regexp {^\s*([a-z_]+)\s*=\s*(.+?)\s*$} $line -> key value]} {
                dict set fields $key [string trim $value \"]
            }
        }
        if {[dict exists $fields process]} {
            foreach key {name process vdd temp} {
                if {![dict exists $fields $key]} {
                    fail "a corner of $path has no $key"
                }
            }
            dict set corners [dict get $fields name] [dict create process [dict get $fields process] \
                vdd [dict get $fields vdd] temp [dict get $fields temp]]
        } elseif {[dict exists $fields figure]} {
            dict set rows [dict get $fields name] $fields
        }
    }
    foreach row {zero_phase zero_phase_drift mc_yield gain supply_current input_capacitance} {
        if {![dict exists $rows $row]} {
            fail "$path has no row $row"
        }
    }
    if {[dict size $corners] == 0} {
        fail "$path has no corners"
    }
    set at [dict get $rows mc_yield at]
    foreach key {vdd center_deg window_deg} {
        if {![regexp "$key = (\[0-9.\]+)" $at -> value]} {
            fail "the mc_yield row of $path sets no $key"
        }
        dict set rows mc_yield $key $value
    }
    return [dict create corners $corners rows $rows]
}

proc sizing::limit {row bound} {
    variable limits
    set fields [dict get $limits rows $row]
    if {![dict exists $fields $bound]} {
        fail "row $row has no $bound"
    }
    return [dict get $fields $bound]
}

# The device table, checked for what the equations read
proc sizing::read_devices {path} {
    variable devices
    variable pair_device
    variable quad_device
    variable mirror
    if {[catch {
        set interp [interp create -safe]
        $interp eval [read_text $path]
        set table [$interp eval {set ::gilbert_devices}]
        interp delete $interp
    } message]} {
        fail "device table $path: $message"
    }
    if {[catch {dict size $table}]} {
        fail "device table $path is not a dict"
    }
    set devices $table
    foreach key {conditions processes temps fets res_xhigh_po pelgrom} {
        if {![dict exists $devices $key]} {
            fail "device table $path has no $key"
        }
    }
    foreach device [list $pair_device $quad_device [dict get $mirror device]] {
        if {![dict exists $devices fets $device]} {
            fail "device table $path has no $device"
        }
    }
    foreach process {tt ss ff} {
        foreach temp {-10 27 85} {
            foreach device [dict keys [dict get $devices fets]] {
                foreach length [dict get $devices fets $device lengths] {
                    foreach width [dict get $devices fets $device widths] {
                        set entry [table $device $process $temp $length $width]
                        check_entry "$device $process $temp C L $length W $width" $entry
                    }
                    set caps [table $device $process $temp $length caps]
                    foreach key {cox cov} {
                        positive "$device $process $temp C L $length $key" [dict get $caps $key]
                    }
                }
            }
            set res [table res_xhigh_po $process $temp]
            foreach key {rsheet dl dw} {
                number "res_xhigh_po $process $temp C $key" [dict get $res $key]
            }
            positive "res_xhigh_po $process $temp C rsheet" [dict get $res rsheet]
        }
    }
    foreach kind {lvt_l150 lvt_l250 n_l150} {
        positive "pelgrom $kind a_vt" [table pelgrom $kind a_vt]
    }
    positive "pelgrom r_w1410 a_r" [table pelgrom r_w1410 a_r]
}

proc sizing::table {args} {
    variable devices
    if {![dict exists $devices {*}$args]} {
        fail "device table has no entry [join $args { }]"
    }
    return [dict get $devices {*}$args]
}

proc sizing::number {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        fail "device table: $what is not a number ($value)"
    }
    return $value
}

proc sizing::positive {what value} {
    if {[number $what $value] <= 0} {
        fail "device table: $what is not positive ($value)"
    }
    return $value
}

# Bounds that the equations rely on
proc sizing::check_entry {what entry} {
    variable devices
    set vsbs [dict get $devices conditions vsb]
    foreach key {k n vt vdsat eta} {
        if {![dict exists $entry $key]} {
            fail "device table: $what has no $key"
        }
    }
    positive "$what k" [lindex [dict get $entry k] 0]
    foreach list {n vt} {
        if {[llength [dict get $entry $list]] != [llength $vsbs]} {
            fail "device table: $what $list has [llength [dict get $entry $list]] values for [llength $vsbs] vsb"
        }
    }
    foreach value [dict get $entry n] {
        if {[number "$what n" $value] < 1.0 || $value > 2.5} {
            fail "device table: $what n = $value lies outside 1 to 2.5"
        }
    }
    foreach value [dict get $entry vt] {
        if {[number "$what vt" $value] < 0.1 || $value > 1.2} {
            fail "device table: $what vt = $value lies outside 0.1 to 1.2 V"
        }
    }
    lassign [dict get $entry vdsat] slope offset
    if {[number "$what vdsat slope" $slope] <= 0 || [number "$what vdsat offset" $offset] < 0} {
        fail "device table: $what vdsat {$slope $offset} is not a rising line"
    }
    set eta [number "$what eta" [dict get $entry eta]]
    if {$eta < 0 || $eta > 0.3} {
        fail "device table: $what eta = $eta lies outside 0 to 0.3"
    }
}

# Devices

proc sizing::thermal {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

proc sizing::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count == 1} {
        return [lindex $ys 0]
    }
    set i 0
    while {$i < $count - 2 && $x > [lindex $xs [expr {$i + 1}]]} {
        incr i
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# One device at one corner: k, n and vt at each vsb, vdsat, caps and UT,
# interpolated linearly between the table's finger widths
proc sizing::fet {device process temp length finger} {
    variable devices
    variable fet_cache
    set key [list $device $process $temp $length $finger]
    if {[info exists fet_cache($key)]} {
        return $fet_cache($key)
    }
    set lengths [table fets $device lengths]
    if {[lsearch -real $lengths $length] < 0} {
        fail "$device has no table entry at L $length (table: $lengths)"
    }
    set widths [table fets $device widths]
    if {$finger < [lindex $widths 0] || $finger > [lindex $widths end]} {
        fail "$device finger width $finger um lies outside the table's $widths"
    }
    set lo [lindex $widths 0]
    set hi [lindex $widths end]
    foreach width $widths {
        if {$width <= $finger} { set lo $width }
    }
    foreach width [lreverse $widths] {
        if {$width >= $finger} { set hi $width }
    }
    set a [table $device $process $temp $length $lo]
    set b [table $device $process $temp $length $hi]
    set t [expr {$hi == $lo ? 0.0 : ($finger - $lo) / double($hi - $lo)}]
    set mix {{x y t} {expr {$x + ($y - $x) * $t}}}
    set entry [dict create \
        k [apply $mix [lindex [dict get $a k] 0] [lindex [dict get $b k] 0] $t] \
        n [lmap x [dict get $a n] y [dict get $b n] {apply $mix $x $y $t}] \
        vt [lmap x [dict get $a vt] y [dict get $b vt] {apply $mix $x $y $t}] \
        vdsat [lmap x [dict get $a vdsat] y [dict get $b vdsat] {apply $mix $x $y $t}] \
        eta [apply $mix [dict get $a eta] [dict get $b eta] $t] \
        vsb [table conditions vsb] vds [table conditions vds] \
        caps [table $device $process $temp $length caps] \
        ut [thermal $temp] length $length]
    set fet_cache($key) $entry
    return $entry
}

# n and vt at a source-bulk voltage
proc sizing::at_vsb {entry vsb} {
    set vsbs [dict get $entry vsb]
    set count [llength $vsbs]
    set i 0
    while {$i < $count - 2 && $vsb > [lindex $vsbs [expr {$i + 1}]]} {
        incr i
    }
    set x0 [lindex $vsbs $i]
    set t [expr {($vsb - $x0) / double([lindex $vsbs [expr {$i + 1}]] - $x0)}]
    set n [dict get $entry n]
    set vt [dict get $entry vt]
    set j [expr {$i + 1}]
    return [list [expr {[lindex $n $i] + ([lindex $n $j] - [lindex $n $i]) * $t}] \
        [expr {[lindex $vt $i] + ([lindex $vt $j] - [lindex $vt $i]) * $t}]]
}

# EKV drain current of a device of total width w at vgs, vsb and vds; the
# threshold falls by eta a volt of drain-source voltage above the table's
proc sizing::current {entry width vgs vsb {vds 0.6}} {
    lassign [at_vsb $entry $vsb] n vt
    set vt [expr {$vt - [dict get $entry eta] * ($vds - [dict get $entry vds])}]
    set ut [dict get $entry ut]
    set x [expr {($vgs - $vt) / (2.0 * $n * $ut)}]
    set soft [expr {$x > 30 ? $x : log(1.0 + exp($x))}]
    return [expr {2.0 * $n * [dict get $entry k] * $width / [dict get $entry length]
        * $ut * $ut * $soft * $soft}]
}

# Gate-source voltage that carries a current at vsb and vds
proc sizing::gate_voltage {entry width current vsb {vds 0.6}} {
    lassign [at_vsb $entry $vsb] n vt
    set vt [expr {$vt - [dict get $entry eta] * ($vds - [dict get $entry vds])}]
    set ut [dict get $entry ut]
    set specific [expr {2.0 * $n * [dict get $entry k] * $width / [dict get $entry length] * $ut * $ut}]
    set root [expr {sqrt($current / $specific)}]
    set inverse [expr {$root > 30 ? $root : log(exp($root) - 1.0)}]
    return [expr {$vt + 2.0 * $n * $ut * $inverse}]
}

proc sizing::overdrive {entry width current vsb} {
    lassign [at_vsb $entry $vsb] n vt
    return [expr {[gate_voltage $entry $width $current $vsb] - $vt}]
}

proc sizing::vdsat {entry width current vsb} {
    lassign [dict get $entry vdsat] slope offset
    return [expr {$slope * [overdrive $entry $width $current $vsb] + $offset}]
}

# Source voltage of a device whose gate is at vg, drain at vd, bulk at 0,
# carrying a current
proc sizing::source_voltage {entry width gate current {drain {}}} {
    set source 0.0
    for {set i 0} {$i < 30} {incr i} {
        set vds [expr {$drain eq "" ? [dict get $entry vds] : $drain - $source}]
        set next [expr {$gate - [gate_voltage $entry $width $current [expr {max(0.0, $source)}] $vds]}]
        if {abs($next - $source) < 1e-6} {
            return $next
        }
        set source $next
    }
    fail "no source voltage for $current A at gate $gate V"
}

proc sizing::transconductance {entry width vgs vsb {vds 0.6}} {
    set step 1e-4
    return [expr {([current $entry $width [expr {$vgs + $step}] $vsb $vds]
        - [current $entry $width [expr {$vgs - $step}] $vsb $vds]) / (2.0 * $step)}]
}

# Intrinsic cgs and cgb per area and the overlap per width at a current density
proc sizing::caps {entry density} {
    set rows [dict get $entry caps cgs_cgb]
    set xs [lmap row $rows {lindex $row 0}]
    set density [expr {max([lindex $xs 0], min([lindex $xs end], $density))}]
    set cgs [interpolate $xs [lmap row $rows {lindex $row 1}] $density]
    set cgb [interpolate $xs [lmap row $rows {lindex $row 2}] $density]
    return [list [expr {$cgs * 1e-15}] [expr {$cgb * 1e-15}] \
        [expr {[dict get $entry caps cov] * 1e-15}]]
}

# A pair with gates at vp and vn sharing a tail current: source voltage and
# the two currents, by Newton steps on the source voltage kept inside a
# bracket
proc sizing::pair {entry width vp vn tail {drain {}}} {
    set low [expr {min($vp, $vn) - 1.5}]
    set high [expr {max($vp, $vn)}]
    if {[pair_error $entry $width $vp $vn $tail $low $drain] <= 0
            || [pair_error $entry $width $vp $vn $tail $high $drain] >= 0} {
        fail "pair at $vp V and $vn V has no source voltage for $tail A"
    }
    set source [expr {max($vp, $vn) - [gate_voltage $entry $width $tail 0.3]}]
    set step 1e-5
    for {set i 0} {$i < 60} {incr i} {
        set f [pair_error $entry $width $vp $vn $tail $source $drain]
        if {abs($f) < 1e-9 * $tail} break
        if {$f > 0} {
            set low [expr {max($low, $source)}]
        } else {
            set high [expr {min($high, $source)}]
        }
        set slope [expr {([pair_error $entry $width $vp $vn $tail [expr {$source + $step}] $drain] - $f) / $step}]
        set next [expr {$slope < 0 ? $source - $f / $slope : ($low + $high) / 2.0}]
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
        }
        set source $next
    }
    set vsb [expr {max(0.0, $source)}]
    set vds [expr {$drain eq "" ? [dict get $entry vds] : $drain - $source}]
    return [list $source [current $entry $width [expr {$vp - $source}] $vsb $vds] \
        [current $entry $width [expr {$vn - $source}] $vsb $vds]]
}

proc sizing::pair_error {entry width vp vn tail source {drain {}}} {
    set vsb [expr {max(0.0, $source)}]
    set vds [expr {$drain eq "" ? [dict get $entry vds] : $drain - $source}]
    return [expr {[current $entry $width [expr {$vp - $source}] $vsb $vds]
        + [current $entry $width [expr {$vn - $source}] $vsb $vds] - $tail}]
}

# Resistors

# Resistance of one res_xhigh_po unit of kit width w and length l
proc sizing::resistance {process temp width length} {
    set res [table res_xhigh_po $process $temp]
    set unit [table res_xhigh_po $process $temp widths $width]
    return [expr {[dict get $res rsheet] * ($length - [dict get $res dl])
        / ($width - [dict get $unit dw]) + 2.0 * [dict get $unit rend]}]
}

# Length of a unit that gives a resistance, on the 5 nm grid
proc sizing::res_length {process temp width ohms} {
    set res [table res_xhigh_po $process $temp]
    set unit [table res_xhigh_po $process $temp widths $width]
    set body [expr {$ohms - 2.0 * [dict get $unit rend]}]
    if {$body <= 0} {
        return 0.0
    }
    set length [expr {[dict get $res dl] + $body * ($width - [dict get $unit dw]) / [dict get $res rsheet]}]
    return [format %.3f [expr {round($length / 0.005) * 0.005}]]
}

# Body capacitance of one unit to the substrate (F)
proc sizing::res_cap {process temp width length} {
    set unit [table res_xhigh_po $process $temp widths $width]
    return [expr {([dict get $unit c_length] * $length + [dict get $unit c_ends]) * 1e-15}]
}

# Corners

# Process, temperature and supply of a corner name, or of {process temp vdd}
proc sizing::corner {name} {
    variable limits
    if {[llength $name] == 3} {
        return [dict create process [lindex $name 0] temp [lindex $name 1] vdd [lindex $name 2]]
    }
    return [dict get $limits corners $name]
}

# Operating point

# DC levels with the inputs at vcm and the quad balanced
proc sizing::operating_point {design corner} {
    variable ibias
    variable pair_device
    variable quad_device
    variable mirror
    variable in1_amplitude
    dict with corner {}
    set key [list op $design $process $temp $vdd]
    variable op_cache
    if {[info exists op_cache($key)]} {
        return $op_cache($key)
    }
    set lower [fet $pair_device $process $temp [dict get $design pair length] [dict get $design pair finger]]
    set upper [fet $quad_device $process $temp [dict get $design quad length] [dict get $design quad finger]]
    set source [fet [dict get $mirror device] $process $temp [dict get $mirror length] [dict get $mirror width]]
    set w1 [dict get $design pair width]
    set w3 [dict get $design quad width]
    set vcm [dict get $design vcm]

    # the tail device sits at the tail node's voltage, the diode at its own
    set mirror_width [expr {[dict get $design ratio] * [dict get $mirror width]}]
    set v_diode 0.8
    for {set i 0} {$i < 30} {incr i} {
        set next [gate_voltage $source [dict get $mirror width] $ibias 0.0 $v_diode]
        set done [expr {abs($next - $v_diode) < 1e-6}]
        set v_diode $next
        if {$done} break
    }
    set load 0.0
    if {[dict exists $design load]} {
        set load [expr {[resistance $process $temp [dict get $design load width] \
            [dict get $design load length]] / [dict get $design load units]}]
    }
    set v_tail 0.3
    for {set i 0} {$i < 20} {incr i} {
        set tail [current $source $mirror_width $v_diode 0.0 $v_tail]
        set v_out [expr {$load > 0 ? $vdd - $load * $tail / 2.0 : $vdd - 0.4}]
        set v_ns [source_voltage $upper $w3 $vcm [expr {$tail / 4.0}] $v_out]
        set next [source_voltage $lower $w1 $vcm [expr {$tail / 2.0}] $v_ns]
        set done [expr {abs($next - $v_tail) < 1e-6}]
        set v_tail $next
        if {$done} break
    }

    set tail_sat [vdsat $source $mirror_width $tail 0.0]
    set pair_sat [vdsat $lower $w1 [expr {$tail / 2.0}] $v_tail]
    set quad_sat [vdsat $upper $w3 [expr {$tail / 4.0}] $v_ns]

    set result [dict create tail $tail v_tail $v_tail v_ns $v_ns v_out $v_out v_diode $v_diode \
        load $load tail_sat $tail_sat pair_sat $pair_sat quad_sat $quad_sat \
        tail_margin [expr {$v_tail - $tail_sat}] \
        pair_margin [expr {$v_ns - $v_tail - $pair_sat - $in1_amplitude / 2.0}] \
        quad_margin [expr {$vdd - $load * $tail - $v_ns - $quad_sat}]]
    set op_cache($key) $result
    return $result
}

# Time averages over one period

# The part of a design that the transistors' waveforms depend on
proc sizing::core {design} {
    return [list [dict get $design quad] [dict get $design pair] [dict get $design ratio] [dict get $design vcm]]
}

# The quad pair's split S = IA - IB, its slope against A's gate offset and
# the conductance into its sources, on a grid of tail currents and phases of
# input 2 (midpoints of a quarter period; the rest follows by symmetry)
proc sizing::quad_grid {design corner} {
    variable quad_device
    variable in2_amplitude
    variable points
    variable grid_cache
    dict with corner {}
    set key [list [core $design] [dict exists $design load] $process $temp $vdd]
    if {[info exists grid_cache($key)]} {
        return $grid_cache($key)
    }
    set upper [fet $quad_device $process $temp [dict get $design quad length] [dict get $design quad finger]]
    set w3 [dict get $design quad width]
    set vcm [dict get $design vcm]
    set op [operating_point $design $corner]
    set tail [dict get $op tail]
    set drain [dict get $op v_out]
    set levels {}
    for {set j 1} {$j <= 8} {incr j} {
        lappend levels [expr {$tail * $j / 8.0}]
    }
    set rows {}
    for {set i 0} {$i < $points / 4} {incr i} {
        set angle [expr {2.0 * acos(-1) * ($i + 0.5) / $points}]
        set swing [expr {$in2_amplitude / 2.0 * sin($angle)}]
        set row {}
        foreach current $levels {
            lassign [pair $upper $w3 [expr {$vcm + $swing}] [expr {$vcm - $swing}] $current $drain] vs ia ib
            set step 1e-4
            lassign [pair $upper $w3 [expr {$vcm + $swing + $step}] [expr {$vcm - $swing}] $current $drain] - ja jb
            set vsb [expr {max(0.0, $vs)}]
            set h 1e-4
            set conductance 0.0
            foreach gate [list [expr {$vcm + $swing}] [expr {$vcm - $swing}]] {
                set conductance [expr {$conductance
                    + ([current $upper $w3 [expr {$gate - $vs + $h}] [expr {max(0.0, $vs - $h)}] [expr {$drain - $vs + $h}]]
                    - [current $upper $w3 [expr {$gate - $vs - $h}] [expr {max(0.0, $vs + $h)}] [expr {$drain - $vs - $h}]]) / (2.0 * $h)}]
            }
            lappend row [list [expr {$ia - $ib}] [expr {(($ja - $jb) - ($ia - $ib)) / $step}] $conductance]
        }
        lappend rows $row
    }
    set result [dict create levels $levels rows $rows]
    set grid_cache($key) $result
    return $result
}

# Quantity q (0 split, 1 offset slope, 2 conductance) of the quad pair at
# period index i and tail current, by the symmetry of the quarter grid
proc sizing::quad_at {grid index current q} {
    variable points
    set quarter [expr {$points / 4}]
    set index [expr {$index % $points}]
    set sign 1.0
    if {$index >= $points / 2} {
        set index [expr {$index - $points / 2}]
        if {$q == 0} { set sign -1.0 }
    }
    if {$index >= $quarter} {
        set index [expr {$points / 2 - 1 - $index}]
    }
    set row [lindex [dict get $grid rows] $index]
    set levels [dict get $grid levels]
    set values [lmap cell $row {lindex $cell $q}]
    # the split and its slope vanish with the current; the conductance is
    # held at its lowest level below it
    if {$q == 2} {
        return [interpolate $levels $values [expr {max([lindex $levels 0], $current)}]]
    }
    set xs [linsert $levels 0 0.0]
    set ys [linsert $values 0 0.0]
    return [expr {$sign * [interpolate $xs $ys [expr {max(0.0, $current)}]]}]
}

# Lower pair: I1 - I2 over one period of input 1, and gm at balance
proc sizing::pair_wave {design corner} {
    variable pair_device
    variable in1_amplitude
    variable points
    variable wave_cache
    dict with corner {}
    set key [list [core $design] [dict exists $design load] $process $temp $vdd]
    if {[info exists wave_cache($key)]} {
        return $wave_cache($key)
    }
    set lower [fet $pair_device $process $temp [dict get $design pair length] [dict get $design pair finger]]
    set w1 [dict get $design pair width]
    set vcm [dict get $design vcm]
    set op [operating_point $design $corner]
    set tail [dict get $op tail]
    set drain [dict get $op v_ns]
    set wave {}
    for {set i 0} {$i < $points} {incr i} {
        set angle [expr {2.0 * acos(-1) * ($i + 0.5) / $points}]
        set swing [expr {$in1_amplitude / 2.0 * sin($angle)}]
        lassign [pair $lower $w1 [expr {$vcm + $swing}] [expr {$vcm - $swing}] $tail $drain] - i1 i2
        lappend wave [list $i1 $i2]
    }
    set v_tail [dict get $op v_tail]
    set gm [transconductance $lower $w1 [expr {$vcm - $v_tail}] $v_tail [expr {$drain - $v_tail}]]
    set result [dict create wave $wave gm $gm]
    set wave_cache($key) $result
    return $result
}

# Averaged differential output current at a lag of input 1 (in steps of
# the grid), and its slope against each quad pair's offset
proc sizing::averages {design corner shift} {
    variable points
    set grid [quad_grid $design $corner]
    set wave [dict get [pair_wave $design $corner] wave]
    set output 0.0
    set slope_ab 0.0
    set slope_cd 0.0
    for {set i 0} {$i < $points} {incr i} {
        lassign [lindex $wave [expr {($i - $shift) % $points}]] i1 i2
        set output [expr {$output + [quad_at $grid $i $i1 0] - [quad_at $grid $i $i2 0]}]
        set slope_ab [expr {$slope_ab + [quad_at $grid $i $i1 1]}]
        set slope_cd [expr {$slope_cd + [quad_at $grid $i $i2 1]}]
    }
    return [dict create output [expr {$output / $points}] slope_ab [expr {$slope_ab / $points}] \
        slope_cd [expr {$slope_cd / $points}]]
}


# Gain in A/rad, from the averaged output at 90 +/- one grid step
proc sizing::gain {design corner} {
    variable points
    set quarter [expr {$points / 4}]
    set up [dict get [averages $design $corner [expr {$quarter + 1}]] output]
    set down [dict get [averages $design $corner [expr {$quarter - 1}]] output]
    return [expr {($up - $down) / (2.0 * 2.0 * acos(-1) / $points)}]
}

# Capacitances and delays

# Intrinsic caps and overlaps of the quad and the lower pair at their
# quiescent current densities
proc sizing::device_caps {design corner} {
    variable pair_device
    variable quad_device
    dict with corner {}
    set tail [dict get [operating_point $design $corner] tail]
    set upper [fet $quad_device $process $temp [dict get $design quad length] [dict get $design quad finger]]
    set lower [fet $pair_device $process $temp [dict get $design pair length] [dict get $design pair finger]]
    set w3 [dict get $design quad width]
    set w1 [dict get $design pair width]
    set l3 [dict get $design quad length]
    set l1 [dict get $design pair length]
    lassign [caps $upper [expr {$tail / 4.0 / $w3 * 1e6}]] cgs3 cgb3 cov3
    lassign [caps $lower [expr {$tail / 2.0 / $w1 * 1e6}]] cgs1 cgb1 cov1
    return [dict create \
        quad_cgs [expr {$cgs3 * $w3 * $l3}] quad_cgb [expr {$cgb3 * $w3 * $l3}] quad_cov [expr {$cov3 * $w3}] \
        pair_cgs [expr {$cgs1 * $w1 * $l1}] pair_cgb [expr {$cgb1 * $w1 * $l1}] pair_cov [expr {$cov1 * $w1}]]
}

# Gate resistor of one input: its ohms and its body capacitance
proc sizing::gate_resistor {design corner} {
    dict with corner {}
    set gate [dict get $design gate]
    set unit [resistance $process $temp [dict get $gate width] [dict get $gate length]]
    set body [res_cap $process $temp [dict get $gate width] [dict get $gate length]]
    return [list [expr {$unit / [dict get $gate units]}] [expr {$body * [dict get $gate units]}]]
}

# Wiring of the drawn quad from the fit, zero on the schematic
proc sizing::wiring {design extracted} {
    variable quad_device
    variable quad_units
    variable quad_rows
    if {!$extracted} {
        return {gate 0.0 source 0.0 delay 0.0}
    }
    set quad [dict get $design quad]
    set fit [quad_wiring_at $quad_device [dict get $quad length] [dict get $quad finger] \
        [dict get $quad fingers] $quad_units $quad_rows]
    return [dict create gate [expr {[dict get $fit gate] * 1e-15}] \
        source [expr {[dict get $fit source] * 1e-15}] delay [expr {[dict get $fit delay] * 1e-12}]]
}

# Capacitance of the common-source nodes and of input 2's gate node, and
# the delay of input 2 through its resistor and the quad's gate wiring
proc sizing::gate_terms {design corner extracted} {
    variable frequency
    variable straps_ff
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set rad_deg [expr {180.0 / acos(-1)}]
    set c [device_caps $design $corner]
    set wires [wiring $design $extracted]
    lassign [gate_resistor $design $corner] r_gate c_body

    # each common-source node: both quad gate-source caps and half the
    # source wiring
    set c_ns [expr {2.0 * ([dict get $c quad_cgs] + [dict get $c quad_cov]) + [dict get $wires source] / 2.0}]

    # input 2's gate node behind its resistor, driven in antiphase
    set straps [expr {$extracted ? $straps_ff * 1e-15 : 0.0}]
    set c_gate [expr {2.0 * ([dict get $c quad_cgs] + [dict get $c quad_cgb] + 2.0 * [dict get $c quad_cov])
        + $c_body / 2.0 + [dict get $wires gate] + $straps}]
    set gate_deg [expr {atan($omega * $r_gate * $c_gate) * $rad_deg}]
    set wire_deg [expr {$omega * [dict get $wires delay] * $rad_deg}]
    return [dict create c_ns $c_ns c_gd [dict get $c pair_cov] c_gate $c_gate r_gate $r_gate \
        c_body $c_body gate_deg $gate_deg wire_deg $wire_deg]
}

# Input capacitance at 500 MHz of input 2 and of input 1, inputs in antiphase
proc sizing::input2_cap {design corner extracted} {
    variable frequency
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set terms [gate_terms $design $corner $extracted]
    set r [dict get $terms r_gate]
    set cg [dict get $terms c_gate]
    return [expr {[dict get $terms c_body] / 2.0 + $cg / (1.0 + pow($omega * $r * $cg, 2))}]
}

proc sizing::input1_cap {design corner} {
    set c [device_caps $design $corner]
    # the common-source node moves against input 1 by gm1 over the quad's
    # conductance there, which multiplies the gate-drain overlap
    set gm1 [dict get [pair_wave $design $corner] gm]
    set op [operating_point $design $corner]
    set grid [quad_grid $design $corner]
    set g_ns [quad_at $grid 0 [expr {[dict get $op tail] / 2.0}] 2]
    return [expr {[dict get $c pair_cgs] + [dict get $c pair_cgb] + [dict get $c pair_cov]
        + [dict get $c pair_cov] * (1.0 + $gm1 / $g_ns)}]
}

# Mismatch: sigma of the zero in degrees and its parts
proc sizing::mismatch {design corner} {
    variable points
    variable quad_device
    set quad [dict get $design quad]
    set area [expr {[dict get $quad width] * [dict get $quad length]}]
    set a_vt [expr {1e-3 * 1e-6 * [interpolate {0.15 0.25} \
        [list [table pelgrom lvt_l150 a_vt] [table pelgrom lvt_l250 a_vt]] [dict get $quad length]]}]
    set device_sigma [expr {$a_vt / sqrt($area * 1e-12)}]
    set terms [averages $design $corner [expr {$points / 4}]]
    set slope_ab [dict get $terms slope_ab]
    set slope_cd [dict get $terms slope_cd]
    set quad_current [expr {sqrt($slope_ab ** 2 + $slope_cd ** 2) * sqrt(2.0) * $device_sigma}]

    set a_r [expr {[table pelgrom r_w1410 a_r] / 100.0}]
    set load [dict get $design load]
    set load_area [expr {[dict get $load width] * [dict get $load length] * [dict get $load units]}]
    set tail [dict get [operating_point $design $corner] tail]
    set load_current [expr {$tail / 2.0 * sqrt(2.0) * $a_r / sqrt($load_area)}]

    set gain [expr {abs([gain $design $corner])}]
    set rad_deg [expr {180.0 / acos(-1)}]
    set quad_deg [expr {$quad_current / $gain * $rad_deg}]
    set load_deg [expr {$load_current / $gain * $rad_deg}]

    set gate [dict get $design gate]
    set gate_area [expr {[dict get $gate width] * [dict get $gate length] * [dict get $gate units]}]
    set terms [gate_terms $design $corner 1]
    set gate_deg [expr {[dict get $terms gate_deg] * $a_r / sqrt($gate_area) / sqrt(2.0)}]

    set sigma [expr {sqrt($quad_deg ** 2 + $load_deg ** 2 + $gate_deg ** 2)}]
    return [dict create sigma $sigma quad_deg $quad_deg load_deg $load_deg gate_deg $gate_deg \
        device_sigma $device_sigma]
}

# The common-source nodes integrated over the period

# Averaged differential output current at a lag phi (degrees) of input 1,
# with both common-source nodes carrying their capacitance (trapezoidal
# steps, settled over whole periods) and input 2 reaching the gates through
# the delay of the gate resistor and the wiring (gate_deg)
proc sizing::node_output {design corner phi gate_deg c_ns c_gd} {
    variable quad_device
    variable pair_device
    variable in1_amplitude
    variable in2_amplitude
    variable frequency
    variable node_steps
    variable node_periods
    dict with corner {}
    set upper [fet $quad_device $process $temp [dict get $design quad length] [dict get $design quad finger]]
    set lower [fet $pair_device $process $temp [dict get $design pair length] [dict get $design pair finger]]
    set w3 [dict get $design quad width]
    set w1 [dict get $design pair width]
    set vcm [dict get $design vcm]
    set op [operating_point $design $corner]
    set tail [dict get $op tail]
    set drain [dict get $op v_out]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set h [expr {1.0 / $frequency / $node_steps}]
    set radians [expr {acos(-1) / 180.0}]
    set a1 [expr {$in1_amplitude / 2.0}]
    set a2 [expr {$in2_amplitude / 2.0 * cos($gate_deg * $radians)}]

    # lower pair on its own grid of the period
    set wave {}
    for {set i 0} {$i < $node_steps} {incr i} {
        set angle [expr {$omega * $i * $h - $phi * $radians}]
        set swing [expr {$a1 * sin($angle)}]
        lassign [pair $lower $w1 [expr {$vcm + $swing}] [expr {$vcm - $swing}] $tail [dict get $op v_ns]] - i1 i2
        lappend wave [list $i1 $i2 [expr {$a1 * $omega * cos($angle)}]]
    }

    set va [source_voltage $upper $w3 $vcm [expr {$tail / 4.0}] $drain]
    set vb $va
    set c_a [expr {$c_ns + $c_gd}]
    set fa_prev {}
    set output 0.0
    set total [expr {$node_steps * $node_periods}]
    for {set step 0} {$step <= $total} {incr step} {
        set i [expr {$step % $node_steps}]
        set angle [expr {$omega * $i * $h - $gate_deg * $radians}]
        set gp [expr {$vcm + $a2 * sin($angle)}]
        set gn [expr {$vcm - $a2 * sin($angle)}]
        lassign [lindex $wave $i] i1 i2 rate
        # node a: quad A (gate gp) and B (gate gn) above, M1 below
        set na [expr {-$i1 + $c_gd * $rate}]
        set nb [expr {-$i2 - $c_gd * $rate}]
        if {$step > 0} {
            set va [node_step $upper $w3 $gp $gn $va $na $na_prev $fa_prev $c_a $h $drain]
            set vb [node_step $upper $w3 $gn $gp $vb $nb $nb_prev $fb_prev $c_a $h $drain]
        }
        set ia [current $upper $w3 [expr {$gp - $va}] [expr {max(0.0, $va)}] [expr {$drain - $va}]]
        set ib [current $upper $w3 [expr {$gn - $va}] [expr {max(0.0, $va)}] [expr {$drain - $va}]]
        set id [current $upper $w3 [expr {$gp - $vb}] [expr {max(0.0, $vb)}] [expr {$drain - $vb}]]
        set ic [current $upper $w3 [expr {$gn - $vb}] [expr {max(0.0, $vb)}] [expr {$drain - $vb}]]
        set fa_prev [expr {$ia + $ib}]
        set fb_prev [expr {$ic + $id}]
        set na_prev $na
        set nb_prev $nb
        if {$step > $total - $node_steps} {
            set output [expr {$output + ($ia + $ic) - ($ib + $id)}]
        }
    }
    return [expr {$output / $node_steps}]
}

# One trapezoidal step of a node: c dv/dt = (quad current) + (other current)
proc sizing::node_step {entry width gp gn v other other_prev quad_prev c h drain} {
    set known [expr {$c * $v / $h + 0.5 * ($quad_prev + $other_prev)}]
    set x $v
    for {set k 0} {$k < 20} {incr k} {
        set f [expr {$c * $x / $h - 0.5 * ([quad_sum $entry $width $gp $gn $x $drain] + $other) - $known}]
        set d 1e-5
        set g [expr {($c * ($x + $d) / $h - 0.5 * ([quad_sum $entry $width $gp $gn [expr {$x + $d}] $drain] + $other)
            - $known - $f) / $d}]
        set move [expr {-$f / $g}]
        set move [expr {max(-0.05, min(0.05, $move))}]
        set x [expr {$x + $move}]
        if {abs($move) < 1e-7} {
            return $x
        }
    }
    return $x
}

proc sizing::quad_sum {entry width gp gn v drain} {
    set vsb [expr {max(0.0, $v)}]
    set vds [expr {$drain - $v}]
    return [expr {[current $entry $width [expr {$gp - $v}] $vsb $vds] + [current $entry $width [expr {$gn - $v}] $vsb $vds]}]
}

# Zero of the averaged output by the node integration: three lags, a
# sinusoid through them, its zero
proc sizing::node_zero {design corner extracted} {
    variable frequency
    set terms [gate_terms $design $corner $extracted]
    set gate_deg [expr {[dict get $terms gate_deg] + [dict get $terms wire_deg]}]
    set lags {75.0 90.0 105.0}
    set values [lmap lag $lags {node_output $design $corner $lag $gate_deg \
        [dict get $terms c_ns] [dict get $terms c_gd]}]
    set zero [sine_zero $lags $values]
    return [dict merge $terms [dict create zero $zero]]
}

# Zero with falling sense of a + b cos(x) + c sin(x) through three points,
# nearest to the middle point
proc sizing::sine_zero {xs ys} {
    set radians [expr {acos(-1) / 180.0}]
    lassign [lmap x $xs {expr {$x * $radians}}] x0 x1 x2
    lassign $ys y0 y1 y2
    # differences remove a
    set m11 [expr {cos($x1) - cos($x0)}]
    set m12 [expr {sin($x1) - sin($x0)}]
    set m21 [expr {cos($x2) - cos($x0)}]
    set m22 [expr {sin($x2) - sin($x0)}]
    set det [expr {$m11 * $m22 - $m12 * $m21}]
    set b [expr {(($y1 - $y0) * $m22 - $m12 * ($y2 - $y0)) / $det}]
    set c [expr {($m11 * ($y2 - $y0) - ($y1 - $y0) * $m21) / $det}]
    set a [expr {$y0 - $b * cos($x0) - $c * sin($x0)}]
    set r [expr {hypot($b, $c)}]
    if {$r == 0 || abs($a) >= $r} {
        fail "the averaged output has no zero near [lindex $xs 1] degrees"
    }
    # b cos x + c sin x = r cos(x - p) = -a
    set p [expr {atan2($c, $b)}]
    set best {}
    foreach sign {1 -1} {
        set x [expr {$p + $sign * acos(-$a / $r)}]
        set x [expr {fmod($x / $radians + 720.0, 360.0)}]
        if {$best eq "" || abs($x - [lindex $xs 1]) < abs($best - [lindex $xs 1])} {
            set best $x
        }
    }
    return $best
}

# Choices

proc sizing::corners {} {
    variable limits
    return [dict keys [dict get $limits corners]]
}

# A corner at the low supply
proc sizing::low {name} {
    variable low_supply
    return [dict replace [corner $name] vdd $low_supply]
}

# Lowest common mode whose tail margin keeps twice its floor at every corner
# at the low supply; the margin rises with the common mode, so the grid is
# bisected
proc sizing::choose_vcm {design} {
    variable vcm_range
    lassign $vcm_range first last step
    set low 0
    set high [expr {int(round(($last - $first) / $step))}]
    if {![vcm_meets $design [expr {$first + $high * $step}]]} {
        return {}
    }
    while {$high > $low} {
        set middle [expr {($low + $high) / 2}]
        if {[vcm_meets $design [expr {$first + $middle * $step}]]} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    return [expr {round(($first + $high * $step) * 100) / 100.0}]
}

proc sizing::vcm_meets {design vcm} {
    variable tail_floor
    dict set design vcm [expr {round($vcm * 100) / 100.0}]
    foreach name [corners] {
        if {[dict get [operating_point $design [low $name]] tail_margin] < 2.0 * $tail_floor} {
            return 0
        }
    }
    return 1
}

# Largest load, on a 100 Ohm step, that keeps the quad's margin with the
# whole tail in one load at every corner at the low supply
proc sizing::choose_load_ohms {design} {
    variable quad_floor
    variable low_supply
    variable ibias
    set best {}
    foreach name [corners] {
        set corner [low $name]
        set op [operating_point $design $corner]
        set room [expr {$low_supply - [dict get $op v_ns] - [dict get $op quad_sat] - $quad_floor}]
        set nominal [expr {$room / ([dict get $design ratio] * $ibias)}]
        # the resistor corner moves the load from its typical value
        set scale [expr {[resistance [dict get $corner process] [dict get $corner temp] 5.73 10.0]
            / [resistance tt 27 5.73 10.0]}]
        set ohms [expr {$nominal / $scale}]
        if {$best eq "" || $ohms < $best} {
            set best $ohms
        }
    }
    return [expr {floor($best / 100.0) * 100.0}]
}

# Geometry of a resistor of given ohms at tt, 27 C, from a choice list of
# {kit width, parallel units}; the first legal one, or all legal ones
proc sizing::res_geometry {ohms choices {all 0}} {
    variable min_res_length
    variable max_res_length
    set found {}
    foreach choice $choices {
        lassign $choice width units
        set length [res_length tt 27 $width [expr {$ohms * $units}]]
        if {$length >= $min_res_length && $length <= $max_res_length} {
            lappend found [dict create width $width units $units length $length]
            if {!$all} {
                return [lindex $found 0]
            }
        }
    }
    return $found
}

# Quad geometries: for each length and device width the finger count whose
# fitted wiring is least, within the device table and the fit
proc sizing::quad_choices {} {
    variable quad_lengths
    variable quad_devices
    variable quad_fingers
    variable quad_device
    variable quad_units
    variable quad_rows
    set widths [table fets $quad_device widths]
    set choices {}
    foreach length $quad_lengths {
        foreach device $quad_devices {
            set best {}
            foreach fingers $quad_fingers {
                set finger [expr {$device / double($quad_units * $fingers)}]
                if {$finger < [lindex $widths 0] || $finger > [lindex $widths end]} continue
                if {[catch {quad_wiring_at $quad_device $length $finger $fingers $quad_units $quad_rows} fit]} continue
                set cost [expr {[dict get $fit gate] + [dict get $fit source] / 2.0}]
                if {$best eq "" || $cost < [lindex $best 0]} {
                    set best [list $cost [dict create length $length finger $finger fingers $fingers width [expr {double($device)}]]]
                }
            }
            if {$best ne ""} {
                lappend choices [lindex $best 1]
            }
        }
    }
    return $choices
}

# Screening: the rows the cheap equations decide. Returns the design with
# its figures, or a list {reject ROW reason}.
proc sizing::screen {design} {
    variable sigma_aim
    variable margins
    variable tail_floor
    variable pair_floor
    variable quad_floor
    variable load_choices
    variable gate_choices
    variable ibias
    variable sigma_factor

    set vcm [choose_vcm $design]
    if {$vcm eq ""} {
        return [list reject headroom "no common mode keeps the tail mirror's margin"]
    }
    dict set design vcm $vcm
    foreach name [corners] {
        set op [operating_point $design [low $name]]
        if {[dict get $op pair_margin] < $pair_floor} {
            return [list reject headroom [format "lower pair %.0f mV short of the input-1 peak at %s, 1.62 V" \
                [expr {-1000 * [dict get $op pair_margin]}] $name]]
        }
    }

    set ohms [choose_load_ohms $design]
    if {$ohms < 1000} {
        return [list reject headroom "no load leaves the quad its margin"]
    }
    set loads [res_geometry $ohms $load_choices 1]
    if {[llength $loads] == 0} {
        return [list reject headroom "no drawable load of $ohms Ohm"]
    }
    dict set design load [lindex $loads 0]
    dict set design load_ohms $ohms

    set idd [expr {($ibias + [dict get [operating_point $design [corner tt]] tail]) * 1e6}]
    if {$idd > [limit supply_current max] - [dict get $margins idd_ua]} {
        return [list reject supply_current [format "%.0f uA" $idd]]
    }

    # gate resistor for a zero at 90 degrees on the quasi-static terms
    dict set design gate [res_geometry 700.0 $gate_choices]
    set cin 0.0
    foreach name [corners] {
        set cin [expr {max($cin, [input2_cap $design [corner $name] 1])}]
    }
    set cin_ff [expr {$cin * 1e15}]
    if {$cin_ff > [limit input_capacitance max] - [dict get $margins cin_ff]} {
        return [list reject input_capacitance [format "%.1f fF at input 2" $cin_ff]]
    }

    # loads: the fewest units and least area that keep the sigma within its
    # aim, or else the one with the least spread
    set loads [lsort -command {apply {{a b} {
        set x [list [dict get $a units] [expr {[dict get $a width] * [dict get $a length]}]]
        set y [list [dict get $b units] [expr {[dict get $b width] * [dict get $b length]}]]
        expr {[lindex $x 0] != [lindex $y 0] ? [lindex $x 0] - [lindex $y 0] :
            [lindex $x 1] < [lindex $y 1] ? -1 : [lindex $x 1] > [lindex $y 1] ? 1 : 0}
    }}} $loads]
    set best {}
    foreach load $loads {
        dict set design load $load
        set mm [mismatch $design [low tt]]
        if {[dict get $mm sigma] <= $sigma_aim} {
            set best [list $load $mm]
            break
        }
        if {$best eq "" || [dict get $mm sigma] < [dict get [lindex $best 1] sigma]} {
            set best [list $load $mm]
        }
    }
    dict set design load [lindex $best 0]
    dict set design sigma [dict get [lindex $best 1] sigma]
    dict set design cin_ff $cin_ff
    dict set design idd_ua $idd
    return $design
}

# Gate resistor that puts the extracted block's zero at 90 degrees at tt,
# by the node integration
proc sizing::tune_gate {design} {
    variable frequency
    variable gate_choices
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set radians [expr {acos(-1) / 180.0}]
    set tt [corner tt]
    for {set pass 0} {$pass < 3} {incr pass} {
        set terms [node_zero $design $tt 1]
        set wanted [expr {[dict get $terms gate_deg] + 90.0 - [dict get $terms zero]}]
        if {$wanted <= 0} {
            return [list reject zero_phase [format \
                "the quad's gate wiring alone puts the zero %.2f degrees above 90" [expr {-$wanted}]]]
        }
        set ohms [expr {tan($wanted * $radians) / ($omega * [dict get $terms c_gate])}]
        set gate [res_geometry $ohms $gate_choices]
        if {$gate eq ""} {
            return [list reject zero_phase [format "no drawable gate resistor of %.0f Ohm" $ohms]]
        }
        dict set design gate $gate
        dict set design gate_ohms [expr {round($ohms)}]
    }
    return $design
}

# The rows that need the node integration: drift over each process, the
# mean at the low supply, and the gain at every corner
proc sizing::finish {design} {
    variable margins
    variable sigma_factor
    variable metric_limit
    set design [tune_gate $design]
    if {[lindex $design 0] eq "reject"} {
        return $design
    }

    # the schematic, which has no wiring, keeps the zero inside its row
    set zero [dict get [node_zero $design [corner tt] 0] zero]
    if {$zero < [limit zero_phase min] + [dict get $margins zero_deg]
            || $zero > [limit zero_phase max] - [dict get $margins zero_deg]} {
        return [list reject zero_phase [format "the schematic's zero at %.2f degrees" $zero]]
    }

    # the tuned gate resistor moves the input capacitance a little
    set cin 0.0
    foreach name [corners] {
        set cin [expr {max($cin, [input2_cap $design [corner $name] 1])}]
    }
    if {$cin * 1e15 > [limit input_capacitance max] - [dict get $margins cin_ff]} {
        return [list reject input_capacitance [format "%.1f fF at input 2" [expr {$cin * 1e15}]]]
    }
    dict set design cin_ff [expr {$cin * 1e15}]

    set mean [dict get [node_zero $design [low tt] 1] zero]
    set metric [expr {abs($mean - [limit mc_yield center_deg]) + $sigma_factor * [dict get $design sigma]}]
    dict set design mean_deg $mean
    dict set design metric_deg $metric
    if {$metric > $metric_limit} {
        return [list reject mc_yield [format "|mean - 90| + 2.1 sigma = %.2f degrees" $metric]]
    }
    set drift 0.0
    set spans {}
    foreach process {tt ss ff} {
        set zeros {}
        foreach temp {-10 27 85} {
            lappend zeros [dict get [node_zero $design [corner [list $process $temp 1.8]] 1] zero]
        }
        set span [expr {[tcl::mathfunc::max {*}$zeros] - [tcl::mathfunc::min {*}$zeros]}]
        dict set spans $process $span
        set drift [expr {max($drift, $span)}]
    }
    dict set design drift_deg $drift
    dict set design spans $spans
    if {$drift > [limit zero_phase_drift max] - [dict get $margins drift_deg]} {
        return [list reject zero_phase_drift [format "%.2f degrees" $drift]]
    }
    set gain_min {}
    foreach name [corners] {
        set gain [expr {abs([gain $design [corner $name]]) * 1e6}]
        if {$gain_min eq "" || $gain < $gain_min} {
            set gain_min $gain
        }
    }
    dict set design gain_min $gain_min
    if {$gain_min < [limit gain min] + [dict get $margins gain_ua_per_rad]} {
        return [list reject gain [format "%.1f uA/rad" $gain_min]]
    }
    return $design
}

# Search over the levers: screen every combination, then finish the ones
# with the least predicted spread until one meets every row
proc sizing::search {{verbose 0}} {
    variable tail_ratios
    variable pair_lengths
    variable pair_finger_widths
    variable pair_fingers
    variable pair_device
    set pair_widths [table fets $pair_device widths]
    set screened {}
    set rejects [dict create]
    foreach ratio $tail_ratios {
        foreach quad [quad_choices] {
            foreach length $pair_lengths {
                foreach finger $pair_finger_widths {
                    foreach fingers $pair_fingers {
                        set pair [dict create length $length finger $finger fingers $fingers \
                            width [expr {2.0 * $finger * $fingers}]]
                        set design [dict create ratio $ratio vcm 1.3 quad $quad pair $pair]
                        set result [screen $design]
                        if {[lindex $result 0] eq "reject"} {
                            dict incr rejects [lindex $result 1]
                            continue
                        }
                        lappend screened $result
                    }
                }
            }
        }
    }
    if {[llength $screened] == 0} {
        fail "no design passes the screening: [dict_text $rejects]"
    }
    set ranked [lsort -real -command {apply {{a b} {
        set x [dict get $a sigma]
        set y [dict get $b sigma]
        expr {$x < $y ? -1 : $x > $y ? 1 : 0}
    }}} $screened]
    set last {}
    foreach design [lrange $ranked 0 7] {
        set result [finish $design]
        if {$verbose} {
            puts "  [summary $design]: [expr {[lindex $result 0] eq {reject} ? [lrange $result 1 end] : {meets every row}}]"
        }
        if {[lindex $result 0] ne "reject"} {
            return $result
        }
        set last $result
    }
    fail "no design meets row [lindex $last 1]: [lindex $last 2] (best of [llength $screened] screened)"
}

proc sizing::dict_text {counts} {
    return [join [lmap {key value} $counts {set _ "$key $value"}] ", "]
}

proc sizing::summary {design} {
    set quad [dict get $design quad]
    set pair [dict get $design pair]
    return [format "quad %g/%g (%d x %g um), pair %g/%g, tail 1:%d, vcm %.2f, sigma %.2f" \
        [dict get $quad width] [dict get $quad length] [dict get $quad fingers] [dict get $quad finger] \
        [dict get $pair width] [dict get $pair length] [dict get $design ratio] [dict get $design vcm] \
        [dict get $design sigma]]
}

# Predictions of a sized design: schematic figures at every corner, the
# extracted estimates and the spread
proc sizing::predict {design} {
    variable ibias
    set table {}
    foreach name [corners] {
        set corner [corner $name]
        set op [operating_point $design $corner]
        set low_op [operating_point $design [low $name]]
        set in1 [input1_cap $design $corner]
        set in2 [input2_cap $design $corner 0]
        set in2_extracted [input2_cap $design $corner 1]
        dict set table $name [dict create \
            zero_deg [dict get [node_zero $design $corner 0] zero] \
            gain_ua_per_rad [expr {abs([gain $design $corner]) * 1e6}] \
            idd_ua [expr {($ibias + [dict get $op tail]) * 1e6}] \
            cin1_ff [expr {$in1 * 1e15}] cin2_ff [expr {$in2 * 1e15}] \
            cin2_extracted_ff [expr {$in2_extracted * 1e15}] \
            tail_margin_mv [expr {1000 * [dict get $low_op tail_margin]}] \
            pair_margin_mv [expr {1000 * [dict get $low_op pair_margin]}] \
            quad_margin_mv [expr {1000 * [dict get $low_op quad_margin]}] \
            v_tail [dict get $low_op v_tail] v_ns [dict get $low_op v_ns]]
    }
    set zeros [lmap temp {-10 27 85} {dict get [node_zero $design [corner [list tt $temp 1.8]] 0] zero}]
    set mm [mismatch $design [low tt]]
    return [dict create corners $table \
        drift_schematic_deg [expr {[tcl::mathfunc::max {*}$zeros] - [tcl::mathfunc::min {*}$zeros]}] \
        drift_extracted_deg [dict get $design drift_deg] spans_extracted [dict get $design spans] \
        sigma_deg [dict get $mm sigma] sigma_quad_deg [dict get $mm quad_deg] \
        sigma_load_deg [dict get $mm load_deg] sigma_gate_deg [dict get $mm gate_deg] \
        mean_extracted_deg [dict get $design mean_deg] metric_deg [dict get $design metric_deg]]
}

# Output

proc sizing::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sizing::fmt {value} {
    return [format %.6g $value]
}

proc sizing::write_sizes {path design predicted} {
    variable pair_device
    variable quad_device
    variable mirror
    variable quad_units
    variable ibias
    set quad [dict get $design quad]
    set pair [dict get $design pair]
    set load [dict get $design load]
    set gate [dict get $design gate]
    set lines [list \
        "# Generated by blocks/gilbert_pd/sizing.tcl from blocks/gilbert_pd/devices.tcl; do not edit" \
        "# Sizes of gilbert_pd, lengths and widths in um. A device's width is its" \
        "# total gate width; finger is the width of one finger." \
        "set ::gilbert_pd_sizes \{" \
        "    tail \{device [dict get $mirror device] length [dict get $mirror length] finger [dict get $mirror width] diode 1 units [dict get $design ratio]\}" \
        "    pair \{device $pair_device length [dict get $pair length] finger [dict get $pair finger] fingers [dict get $pair fingers] units 2 width [fmt [dict get $pair width]]\}" \
        "    quad \{device $quad_device length [dict get $quad length] finger [fmt [dict get $quad finger]] fingers [dict get $quad fingers] units $quad_units width [fmt [dict get $quad width]]\}" \
        "    load \{device res_xhigh_po width [dict get $load width] length [fmt [dict get $load length]] units [dict get $load units] ohms [fmt [dict get $design load_ohms]]\}" \
        "    gate \{device res_xhigh_po width [dict get $gate width] length [fmt [dict get $gate length]] units [dict get $gate units] ohms [fmt [dict get $design gate_ohms]]\}" \
        "    vcm_in [dict get $design vcm]" \
        "    ibias_ua [expr {round($ibias * 1e6)}]" \
        "\}" \
        "" \
        "# Predictions of the hand equations" \
        "set ::gilbert_pd_predicted \{"]
    dict for {key value} $predicted {
        if {$key eq "corners"} {
            lappend lines "    corners \{"
            dict for {name figures} $value {
                lappend lines "        $name \{[join [lmap {k v} $figures {set _ "$k [fmt $v]"}] { }]\}"
            }
            lappend lines "    \}"
        } elseif {$key eq "spans_extracted"} {
            lappend lines "    $key \{[join [lmap {k v} $value {set _ "$k [fmt $v]"}] { }]\}"
        } else {
            lappend lines "    $key [fmt $value]"
        }
    }
    lappend lines "\}"
    write_text $path [join $lines \n]\n
}

proc sizing::write_operating_point {path design} {
    variable ibias
    write_text $path [join [list \
        "* Generated by blocks/gilbert_pd/sizing.tcl; do not edit" \
        "* gilbert_pd operating point: input common mode and reference current" \
        ".param vcm_in=[dict get $design vcm]" \
        ".param ibias_ua=[expr {round($ibias * 1e6)}]" ""] \n]
}

proc sizing::report {design predicted} {
    puts [summary $design]
    set quad [dict get $design quad]
    puts [format "load %.0f Ohm (%s), gate resistor %.0f Ohm (%s)" [dict get $design load_ohms] \
        [dict get $design load] [dict get $design gate_ohms] [dict get $design gate]]
    puts [format "%-8s %8s %8s %7s %7s %7s %8s %7s %7s %7s" corner zero gain idd cin1 cin2 cin2_ext tail pair quad]
    puts [format "%-8s %8s %8s %7s %7s %7s %8s %7s %7s %7s" "" deg uA/rad uA fF fF fF mV mV mV]
    dict for {name figures} [dict get $predicted corners] {
        dict with figures {}
        puts [format "%-8s %8.2f %8.1f %7.0f %7.1f %7.1f %8.1f %7.0f %7.0f %7.0f" $name $zero_deg \
            $gain_ua_per_rad $idd_ua $cin1_ff $cin2_ff $cin2_extracted_ff $tail_margin_mv $pair_margin_mv $quad_margin_mv]
    }
    puts [format "drift %.2f deg on the schematic at tt, %.2f deg extracted (worst process)" \
        [dict get $predicted drift_schematic_deg] [dict get $predicted drift_extracted_deg]]
    puts [format "mismatch at 1.62 V: sigma %.2f deg (quad %.2f, loads %.2f, gate resistors %.2f), mean %.2f, |mean - 90| + 2.1 sigma %.2f" \
        [dict get $predicted sigma_deg] [dict get $predicted sigma_quad_deg] [dict get $predicted sigma_load_deg] \
        [dict get $predicted sigma_gate_deg] [dict get $predicted mean_extracted_deg] [dict get $predicted metric_deg]]
}

proc sizing::main {argv} {
    variable here
    variable root
    variable limits
    set options [dict create -devices [file join $here devices.tcl] -wiring [file join $here quad_wiring.tcl] \
        -limits [file join $root signoff gilbert_pd.limits.toml] -out $here]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            fail "unknown option $key (options: [dict keys $options])"
        }
        dict set options $key $value
    }
    set limits [read_limits [dict get $options -limits]]
    read_devices [dict get $options -devices]
    if {[catch {uplevel #0 [list source [dict get $options -wiring]]} message]} {
        fail "wiring fit [dict get $options -wiring]: $message"
    }
    set design [search 1]
    set predicted [predict $design]
    set out [dict get $options -out]
    write_sizes [file join $out sizes.tcl] $design $predicted
    write_operating_point [file join $out operating_point.spice] $design
    report $design $predicted
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
