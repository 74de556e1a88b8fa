# Own ring kept, inside a larger ptap ring 3 um outside it
lassign [shapes_box [shapes {psubdiff psubdiffcont}]] x0 y0 x1 y1
set x0 [expr {$x0 - 600}]
set y0 [expr {$y0 - 600}]
set x1 [expr {$x1 + 600}]
set y1 [expr {$y1 + 600}]
paint_area psubdiff $x0 $y0 $x1 [expr {$y0 + 60}]
paint_area psubdiff $x0 [expr {$y1 - 60}] $x1 $y1
paint_area psubdiff $x0 $y0 [expr {$x0 + 60}] $y1
paint_area psubdiff [expr {$x1 - 60}] $y0 $x1 $y1
