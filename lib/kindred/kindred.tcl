# Matched SKY130 layout primitives for Magic

namespace eval kindred {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules params row shared wire guard cell diff_pair mirror cross_quad resistor_array guard_ring} {
    source [file join $kindred::home $part.tcl]
}

package provide kindred 0.1
