# Ring with a one-grid-unit gap across its top side, on the axis
lassign [shapes_box [shapes {psubdiff psubdiffcont}]] x0 y0 x1 y1
set x [expr {([lindex [centre2] 0]) / 2}]
erase_area {psubdiff psubdiffcont} $x [expr {$y1 - 200}] [expr {$x + 1}] $y1
