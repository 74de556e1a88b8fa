# The mirrored pair of floating squares, with the left one tied by a metal1
# strip to the ring's metal1 on the left side: a square of the ring's net
# whose image floats
source [file join [file dirname [info script]] layout_floating.tcl]
set spot [floating_spot]
paint_area metal1 {*}$spot
paint_area metal1 {*}[mirrored $spot]
lassign [shapes_box [shapes {psubdiff}]] x0
lassign $spot a b c d
paint_area metal1 $x0 $b $a [expr {$b + 30}]
