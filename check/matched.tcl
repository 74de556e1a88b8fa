# Matched-group layout check, run inside Magic:
#   KINDRED_CHECK="{cells/NAME.tcl build/mag/NAME.mag} ..." magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc check/matched.tcl
# An entry may add the groups to check and a symmetry to force:
#   {DICT LAYOUT {pair} rotation}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require kindred
source [file join $root check layout.tcl]

# Net of every shape, from Magic's connectivity: one "select net" a piece of
# wiring, saved and read back. A net is named by the labels it carries.
proc check::nets {cell shapes scratch} {
    load $cell -silent
    set nets [lrepeat [llength $shapes] ""]
    set anonymous 0
    set seed 0
    set index -1
    foreach shape $shapes {
        incr index
        if {[lindex $nets $index] ne ""} continue
        lassign $shape type x0 y0 x1 y1

        # a resistor body is a net of its own, and its heads name the device
        if {[is_body $type]} {
            lset nets $index body
            continue
        }
        box values ${x0}i ${y0}i ${x1}i ${y1}i
        select clear
        if {[catch {select net $type} message]} {
            error "cannot select the net of $type at ($x0, $y0): $message"
        }
        # a flattened subcell's labels carry its instance path
        set names [lsort -unique [lmap label [lindex [what -list] 1] {
            lindex [split [lindex $label 0] .] end
        }]]
        if {$names eq ""} {
            set name "#[incr anonymous]"
        } else {
            set name [join $names +]
        }
        set saved [file join $scratch kindred_net[incr seed]]
        select save $saved
        load $cell -silent
        set found [dict get [read_mag $saved.mag] shapes]
        set selected [dict create]
        foreach piece $found {
            dict lappend selected [lindex $piece 0] [lrange $piece 1 4]
        }

        # every shape whose centre lies in a selected shape of its type
        set hit 0
        set k -1
        foreach other $shapes {
            incr k
            if {[lindex $nets $k] ne ""} continue
            lassign $other t a b c d
            if {![dict exists $selected $t]} continue
            set px2 [expr {$a + $c}]
            set py2 [expr {$b + $d}]
            foreach rect [dict get $selected $t] {
                lassign $rect r0 s0 r1 s1
                if {2 * $r0 < $px2 && $px2 < 2 * $r1 && 2 * $s0 < $py2 && $py2 < 2 * $s1} {
                    lset nets $k $name
                    if {$k == $index} {set hit 1}
                    break
                }
            }
        }
        if {!$hit} {
            error "the net selected from $type at ($x0, $y0) does not hold that shape"
        }
    }
    return $nets
}

# All lines of one cell: {GROUP CHECK STATE TEXT} each.
proc check::cell {dict_path layout only forced scratch} {
    variable wells
    set params [kindred::read_cell $dict_path]
    foreach key {pattern pins dummies} {
        if {![dict exists $params $key]} {error "cell dict $dict_path has no $key"}
    }
    if {![dict exists $params groups] || [dict size [dict get $params groups]] == 0} {
        return {}
    }
    set groups [dict get $params groups]
    if {$only ne ""} {
        foreach name $only {
            if {![dict exists $groups $name]} {
                error "the cell has no group '$name'"
            }
        }
    } else {
        set only [dict keys $groups]
    }
    set pins [dict get $params pins]
    set rows [kindred::pattern_rows [dict get $params pattern]]
    set rail [pin $pins [lindex $rows 0 0] b]

    # the layout, flattened when it holds subcells
    set mag [read_mag $layout]
    set cell [file rootname [file tail $layout]]
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "a cell named $cell is loaded already"
    }
    load [file normalize $layout] -silent
    if {[dict get $mag uses] > 0} {
        select top cell
        flatten kindred_flat_$cell
        set cell kindred_flat_$cell
        load $cell -silent

        # a plain save would rename the cell after its path
        select top cell
        select clear
        select area
        set flat [file join $scratch $cell]
        select save $flat
        select clear
        load $cell -silent
        set mag [read_mag $flat.mag]
    }
    set kept {}
    foreach shape [dict get $mag shapes] {
        if {[lindex $shape 0] ni $wells} {lappend kept $shape}
    }
    set nets [nets $cell $kept $scratch]
    set shapes [lmap shape $kept net $nets {list [lindex $shape 0] [lrange $shape 1 4] $net}]

    set fingers {}
    set letters [lsort -unique [concat {*}$rows]]
    foreach finger [fingers $shapes] {
        dict set finger letter [identify $finger $letters $pins $rail]
        lappend fingers $finger
    }

    set lines {}
    foreach name $only {
        set members [dict get $groups $name]
        set kept_rows {}
        foreach row $rows {
            foreach letter $row {
                if {$letter in $members} {
                    lappend kept_rows $row
                    break
                }
            }
        }
        set symmetry $forced
        if {$symmetry eq ""} {
            if {[catch {kindred::pattern_symmetry $kept_rows} symmetry]} {
                set why "cannot run: $symmetry"
                foreach check {Ring Symmetry Centroid Dummies} {
                    lappend lines [list $name $check FAIL $why]
                }
                continue
            }
        }
        foreach line [group $members $symmetry [dict get $params dummies] $shapes $fingers \
                [llength $kept_rows]] {
            lappend lines [list $name {*}$line]
        }
    }
    return $lines
}

# every line goes to stdout and, when KINDRED_CHECK_REPORT names a file, there
set report {}
if {[info exists env(KINDRED_CHECK_REPORT)]} {
    set report [open $env(KINDRED_CHECK_REPORT) w]
}
proc say {text} {
    puts $text
    if {$::report ne ""} {
        puts $::report $text
        flush $::report
    }
}

set failed 0
set count 0
set scratch [exec mktemp -d]
if {![info exists env(KINDRED_CHECK)] || [catch {llength $env(KINDRED_CHECK)}]
        || [llength $env(KINDRED_CHECK)] == 0} {
    say "layout check: KINDRED_CHECK names no cell"
    set failed 1
} else {
    foreach entry $env(KINDRED_CHECK) {
        lassign $entry dict_path layout only forced
        set name [file rootname [file tail $layout]]
        if {[catch {check::cell $dict_path $layout $only $forced $scratch} lines]} {
            say "$name ERROR [string map {\n { }} $lines]"
            incr failed
            continue
        }
        if {$lines eq ""} {
            say "$name has no matched groups"
            continue
        }
        foreach line $lines {
            lassign $line group check state text
            say "$name $group $check $state $text"
            incr count
            if {$state ne "PASS"} {incr failed}
        }
    }
}
file delete -force $scratch
if {$failed} {
    say "layout check: FAIL, $failed failed or could not run, $count lines"
    exit 1
}
say "layout check: PASS, $count lines"
exit 0
