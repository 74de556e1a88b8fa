# Layout-check case maker, run inside Magic: draws a cell dict under a new
# name, applies an edit script to it and saves NAME.mag into a folder.
#   KINDRED_CELL=DICT KINDRED_NAME=NAME KINDRED_OUT=DIR [KINDRED_EDIT=SCRIPT] \
#       magic -dnull -noconsole -rcfile ... tests/lib/layout_case.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require kindred
source [file join $root check layout.tcl]

namespace eval case {
    variable scratch [exec mktemp -d]
    variable cell ""
}

# Helper names differ from Magic's commands, which edit scripts also call.
proc case::set_box {x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
}

# Shapes of the edited cell as {TYPE x0 y0 x1 y1}, only of the given types
# when some are named. A plain save would rename the cell, so the whole
# cell is selected and the selection saved.
proc case::probe {} {
    variable scratch
    variable cell
    select top cell
    select clear
    select area
    select save [file join $scratch probe]
    select clear
    load $cell -silent
    return [check::read_mag [file join $scratch probe.mag]]
}

proc case::shapes {{types {}}} {
    set shapes [dict get [probe] shapes]
    if {$types eq ""} {return $shapes}
    return [lsearch -all -inline -regexp $shapes "^([join $types |]) "]
}

proc case::labels {} {
    return [dict get [probe] labels]
}

proc case::label_box {name} {
    foreach label [labels] {
        if {[lindex $label 0] eq $name} {return [lrange $label 2 5]}
    }
    error "no label $name"
}

proc case::erase_area {types x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    erase [join $types ,]
}

proc case::paint_area {type x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $type
}

proc case::unlabel_area {x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    erase labels
}

proc case::label_area {name type x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    label $name c $type
}

proc case::shapes_box {shapes} {
    return [check::bbox [lmap shape $shapes {lrange $shape 1 4}]]
}

# A closed ring of tap diffusion, width units wide, whose outer edge is the
# box grown by grow units
proc case::paint_ring {type box grow width} {
    lassign $box x0 y0 x1 y1
    set x0 [expr {$x0 - $grow}]
    set y0 [expr {$y0 - $grow}]
    set x1 [expr {$x1 + $grow}]
    set y1 [expr {$y1 + $grow}]
    paint_area $type $x0 $y0 $x1 [expr {$y0 + $width}]
    paint_area $type $x0 [expr {$y1 - $width}] $x1 $y1
    paint_area $type $x0 $y0 [expr {$x0 + $width}] $y1
    paint_area $type [expr {$x1 - $width}] $y0 $x1 $y1
}

# Twice the group's centre: the box of every gate finger
proc case::centre2 {} {
    lassign [shapes_box [shapes {nmos pmos nmoslvt}]] x0 y0 x1 y1
    return [list [expr {$x0 + $x1}] [expr {$y0 + $y1}]]
}

if {[catch {
    set params [kindred::read_cell $env(KINDRED_CELL)]
    dict set params name $env(KINDRED_NAME)
    set case::cell [kindred::[dict get $params primitive] $params]
    load $case::cell -silent
    if {[info exists env(KINDRED_EDIT)] && $env(KINDRED_EDIT) ne ""} {
        namespace eval case [list source $env(KINDRED_EDIT)]
    }
    save [file join [file normalize $env(KINDRED_OUT)] $case::cell]
} message]} {
    puts stderr "layout case: $message"
    file delete -force $case::scratch
    exit 1
}
file delete -force $case::scratch
puts "layout case: wrote $case::cell"
exit 0
