# Wiring capacitance of the nets of a netlist written by signoff extract
#   tclsh tools/wiring.tcl NETLIST            every net's total, in fF
#   tclsh tools/wiring.tcl NETLIST NET        one net's total
#   tclsh tools/wiring.tcl NETLIST NET OTHER  the capacitance between two nets

namespace eval wiring {}

proc wiring::fail {message} {
    return -code error -errorcode {WIRING} "wiring: $message"
}

# With parasitics "rc" a net is split into pieces named NET__PIECE, joined
# by resistors; every piece counts towards its net.
proc wiring::net_of {node} {
    set cut [string first __ $node]
    if {$cut > 0} {
        return [string range $node 0 [expr {$cut - 1}]]
    }
    return $node
}

# SPICE number with an optional scale suffix, in farads
proc wiring::farads {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f)?$} \
            $text -> number suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Read the one subcircuit of an extracted netlist. Returns a dict: path,
# cell, ports, nets (each net seen, ports included) and caps (a list of
# {NET OTHER fF}).
proc wiring::read {path} {
    if {![file isfile $path]} {
        fail "no netlist at $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [::read $channel]
    close $channel

    # join continuation lines, keeping the first line's number
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set cell ""
    set ports {}
    set inside 0
    set subcircuits 0
    set nets [dict create]
    set caps {}
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string match {\**} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            if {[llength $fields] < 2} {
                fail "$path:$number has a .subckt without a name"
            }
            incr subcircuits
            set inside 1
            set cell [lindex $fields 1]
            set ports [lrange $fields 2 end]
            foreach port $ports {dict set nets $port 1}
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string match .* $head]} continue
        if {![string is alpha [string index $head 0]]} {
            fail "$path:$number is not an element line: $line"
        }

        switch -- [string index $head 0] {
            c {
                if {[llength $fields] != 4} {
                    fail "$path:$number is a capacitor line that could not be parsed: $line"
                }
                lassign $fields name first second value
                set farads [farads $value]
                if {$farads eq ""} {
                    fail "$path:$number has capacitor $name with value '$value',\
                        which is not a number"
                }
                foreach node [list $first $second] {dict set nets [net_of $node] 1}
                lappend caps [list [net_of $first] [net_of $second] [expr {$farads * 1e15}]]
            }
            x {
                # subcircuit instance: nodes, the model, then name=value
                set named [lsearch -glob $fields *=*]
                set last [expr {$named < 0 ? [llength $fields] - 2 : $named - 2}]
                foreach node [lrange $fields 1 $last] {
                    dict set nets [net_of $node] 1
                }
            }
            default {
                foreach node [lrange $fields 1 2] {dict set nets [net_of $node] 1}
            }
        }
    }
    if {$subcircuits != 1} {
        fail "$path holds $subcircuits subcircuits, not one"
    }
    if {![llength $caps]} {
        fail "$path holds no capacitor, so it was not extracted with parasitics"
    }
    return [dict create path $path cell $cell ports $ports nets [dict keys $nets] caps $caps]
}

proc wiring::require_net {netlist net} {
    if {$net ni [dict get $netlist nets]} {
        fail "no net $net in [dict get $netlist path]"
    }
}

# Total capacitance on a net in fF. A capacitor between two pieces of one
# net is shorted once the pieces are joined, so it adds nothing.
proc wiring::total {netlist net} {
    require_net $netlist $net
    set sum 0.0
    foreach cap [dict get $netlist caps] {
        lassign $cap first second value
        if {$first eq $second} continue
        if {$first eq $net || $second eq $net} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Capacitance between two nets in fF, whichever end each capacitor names
proc wiring::between {netlist net other} {
    require_net $netlist $net
    require_net $netlist $other
    if {$net eq $other} {
        fail "the capacitance between $net and itself is not defined"
    }
    set sum 0.0
    foreach cap [dict get $netlist caps] {
        lassign $cap first second value
        if {($first eq $net && $second eq $other) || ($first eq $other && $second eq $net)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc wiring::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        fail "usage: tclsh tools/wiring.tcl NETLIST ?NET ?OTHER??"
    }
    lassign $arguments path net other
    set netlist [read $path]
    switch [llength $arguments] {
        1 {
            foreach name [lsort [dict get $netlist nets]] {
                puts [format "%-16s %10.3f fF" $name [total $netlist $name]]
            }
        }
        2 {
            puts [format "%s %.3f fF" $net [total $netlist $net]]
        }
        3 {
            puts [format "%s %s %.3f fF" $net $other [between $netlist $net $other]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
