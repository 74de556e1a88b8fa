# Gate delay at 500 MHz: the lag of each transistor gate of a net behind
# the deck node that drives it, from the cell's extracted netlist and the
# node voltages of benches/lib/gate_ac.sp. Run as a bench's post:
#   tclsh benches/lib/gate_delay.tcl CELL INSTANCE NET=NODE ...

namespace eval gate_delay {
    # a gate below this share of the drive is taken as cut off from it
    variable least_drive 0.5
}

proc gate_delay::read_text {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Net of a node: extraction names the pieces of net n as n__SUFFIX
proc gate_delay::net_of {node} {
    regsub {__.*$} $node {} net
    return $net
}

# Ports and element lines of one subcircuit, continuation lines joined and
# comments dropped
proc gate_delay::subckt {text cell} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$lines eq ""} {
                error "continuation line with nothing before it: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set ports ""
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                set ports [lmap word [lrange $words 2 end] {
                    expr {[string first = $word] < 0 ? $word : [continue]}
                }]
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return [dict create ports $ports lines $body]
        }
        lappend body $words
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    error "no subcircuit $cell in the netlist"
}

# Transistors of a subcircuit's lines as {name drain gate source body
# model multiplier}. A line that is neither a transistor nor a resistor,
# capacitor, diode or subcircuit instance stops the reading.
proc gate_delay::transistors {lines} {
    set found {}
    foreach words $lines {
        set name [lindex $words 0]
        set first [lsearch -glob $words *=*]
        set nodes [lrange $words 1 [expr {$first < 0 ? "end" : $first - 1}]]
        set multiplier 1
        foreach word [lsearch -all -inline -glob $words m=*] {
            set multiplier [string range $word 2 end]
            if {![string is integer -strict $multiplier] || $multiplier < 1} {
                error "multiplier '$multiplier' on: [join $words]"
            }
        }
        switch -glob -- $name {
            x* - m* {
                set model [lindex $nodes end]
                if {[regexp {fet} $model]} {
                    if {[llength $nodes] != 5} {
                        error "transistor line with [llength $nodes] nodes and model: [join $words]"
                    }
                    lappend found [list $name {*}$nodes $multiplier]
                }
            }
            r* - c* - d* {}
            default {
                error "unparsed line: [join $words]"
            }
        }
    }
    return $found
}

# Gate nodes of one net, by device, each with its multiplier: a device is
# every transistor with that gate net and the same drain and source nets,
# in either order
proc gate_delay::gates {transistors net} {
    set net [string tolower $net]
    set devices [dict create]
    foreach transistor $transistors {
        lassign $transistor name drain gate source body model multiplier
        if {[net_of $gate] ne $net} continue
        set key [join [lsort [list [net_of $drain] [net_of $source]]] /]
        dict lappend devices $key [list $gate $multiplier]
    }
    if {[dict size $devices] == 0} {
        error "no transistor gate on net $net"
    }
    return $devices
}

# Node voltages of an ASCII raw file with one complex point, as name ->
# {real imaginary}
proc gate_delay::read_raw {path} {
    set lines [split [read_text $path] \n]
    set count ""
    set points ""
    set names {}
    set values {}
    set section head
    foreach line $lines {
        switch $section {
            head {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
                if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
                if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "complex"} {
                    error "$path holds no complex analysis (flags $flags)"
                }
                if {[string match Variables:* $line]} {
                    set section names
                }
            }
            names {
                if {[string match Values:* $line]} {
                    set section values
                    continue
                }
                if {![regexp {^\s*\d+\s+(\S+)\s+\S+} $line -> name]} {
                    error "unparsed variable line in $path: $line"
                }
                lappend names [string tolower $name]
            }
            values {
                if {[string trim $line] eq ""} continue
                set field [lindex [regexp -all -inline {\S+} $line] end]
                if {![regexp {^([-+.0-9eE]+),([-+.0-9eE]+)$} $field -> re im]
                        || ![string is double -strict $re] || ![string is double -strict $im]} {
                    error "unparsed value line in $path: $line"
                }
                lappend values [list $re $im]
            }
        }
    }
    if {$count eq "" || $points eq ""} {
        error "$path has no variable or point count"
    }
    if {$points != 1} {
        error "$path holds $points points, not one"
    }
    if {[llength $names] != $count || [llength $values] != $count} {
        error "$path lists [llength $names] names and [llength $values] values for $count variables"
    }
    set vectors [dict create]
    foreach name $names value $values {
        dict set vectors $name $value
    }
    return $vectors
}

proc gate_delay::vector {vectors name} {
    set key [string tolower $name]
    if {![dict exists $vectors $key]} {
        error "the AC run wrote no vector $name"
    }
    return [dict get $vectors $key]
}

# Lag of node behind reference in ps at the run's frequency
proc gate_delay::lag {vectors node reference} {
    variable least_drive
    lassign [vector $vectors frequency] frequency
    if {$frequency <= 0} {
        error "the AC run's frequency is $frequency"
    }
    lassign [vector $vectors $node] a b
    lassign [vector $vectors $reference] c d
    set drive [expr {$c * $c + $d * $d}]
    if {$drive == 0} {
        error "$reference carries no AC drive"
    }
    set re [expr {($a * $c + $b * $d) / $drive}]
    set im [expr {($b * $c - $a * $d) / $drive}]
    set gain [expr {hypot($re, $im)}]
    if {$gain < $least_drive} {
        error "$node carries [format %.3f $gain] of the drive at $reference"
    }
    set pi [expr {acos(-1)}]
    return [expr {-atan2($im, $re) / (2 * $pi * $frequency) * 1e12 + 0.0}]
}

# Delays of every gate of net in the instance of cell, driven from node,
# as a dict of device key -> {delay multiplier} pairs in ps
proc gate_delay::measure {netlist vectors cell instance net node} {
    set circuit [subckt $netlist $cell]
    set devices [gates [transistors [dict get $circuit lines]] $net]
    set result [dict create]
    dict for {key gates} $devices {
        foreach gate $gates {
            lassign $gate piece multiplier
            # a gate on the port's own node sits on the driving node
            if {$piece eq [string tolower $net] && $piece in [dict get $circuit ports]} {
                set probe v($node)
            } else {
                set probe v($instance.$piece)
            }
            dict lappend result $key [list [lag $vectors $probe v($node)] $multiplier]
        }
    }
    return $result
}

# Mean of {value weight} pairs
proc gate_delay::mean {pairs} {
    set sum 0.0
    set weight 0
    foreach pair $pairs {
        lassign $pair value count
        set sum [expr {$sum + $value * $count}]
        incr weight $count
    }
    return [expr {$sum / $weight}]
}

# Lines for one net: a device a line, then the net's figure
proc gate_delay::report {result cell net} {
    set lines {}
    set all {}
    dict for {key pairs} $result {
        set delays [lmap pair $pairs {lindex $pair 0}]
        set count [tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]]
        lappend lines [format "gate delay %s %s %s: %d gates, mean %.3f ps, least %.3f ps, greatest %.3f ps" \
            $cell $net $key $count [mean $pairs] \
            [tcl::mathfunc::min {*}$delays] [tcl::mathfunc::max {*}$delays]]
        lappend all {*}$pairs
    }
    lappend lines [format "gate_delay_ps = %.4f" [mean $all]]
    return $lines
}

proc gate_delay::main {arguments} {
    global env
    if {[llength $arguments] < 3} {
        error "usage: gate_delay.tcl CELL INSTANCE NET=NODE ..."
    }
    set arguments [lassign $arguments cell instance]
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set netlist [read_text $env(SIGNOFF_NETLIST)]
    set vectors [read_raw [file join $env(SIGNOFF_DIR) gate_ac.raw]]
    foreach argument $arguments {
        if {![regexp {^([^=]+)=([^=]+)$} $argument -> net node]} {
            error "'$argument' is not NET=NODE"
        }
        puts [join [report [measure $netlist $vectors $cell $instance $net $node] $cell $net] \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gate_delay::main $argv} message]} {
        puts stderr "gate_delay: $message"
        exit 1
    }
}
