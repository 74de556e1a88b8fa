# Batch entry, run inside Magic: draws one cell dict and writes its views.
#   KINDRED_CELL=cells/NAME.tcl KINDRED_OUT=build magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/build.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

proc build_fail {message} {
    puts stderr "kindred: $message"
    exit 1
}

if {[catch {
    package require kindred
    set path $env(KINDRED_CELL)
    set out [expr {[info exists env(KINDRED_OUT)] ? $env(KINDRED_OUT) : "build"}]
    set params [kindred::read_cell $path]
    if {![dict exists $params primitive]} {
        kindred::fail primitive "missing"
    }
    set primitive [dict get $params primitive]
    if {$primitive ni {diff_pair mirror cross_quad resistor_array guard_ring}} {
        kindred::fail primitive "'$primitive' is not a primitive"
    }
    set cell [kindred::$primitive $params]
    file mkdir [file join $out mag] [file join $out gds]
    kindred::write_views $cell $out
} message]} {
    build_fail $message
}
puts "kindred: wrote $cell"
exit 0
