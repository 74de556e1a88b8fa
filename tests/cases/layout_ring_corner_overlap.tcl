# The ring of layout_ring_corner.tcl with a 2 x 2 unit square of tap
# painted across the inner corner, so that both sides overlap it. The
# square has no mirror image, so only the ring line is of interest.
lassign [shapes_box [shapes {psubdiff psubdiffcont}]] x0 y0 x1 y1
erase_area {psubdiff psubdiffcont} [expr {$x1 - 82}] [expr {$y1 - 82}] $x1 $y1
paint_area psubdiff [expr {$x1 - 83}] [expr {$y1 - 83}] [expr {$x1 - 81}] [expr {$y1 - 81}]
