# One floating 0.3 um metal1 square inside the ring, left of the axis, and
# nothing at its mirror image
source [file join [file dirname [info script]] layout_floating.tcl]
paint_area metal1 {*}[floating_spot]
