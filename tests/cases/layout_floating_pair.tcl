# Two floating 0.3 um metal1 squares inside the ring, mirror images of each
# other about the group's axis
source [file join [file dirname [info script]] layout_floating.tcl]
set spot [floating_spot]
paint_area metal1 {*}$spot
paint_area metal1 {*}[mirrored $spot]
