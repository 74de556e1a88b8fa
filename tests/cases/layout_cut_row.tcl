# Top row cut off: the metal2 runs of its buses erased where they cross
# both sides of the ring, so its strips reach no column and the rows below
# keep the nets' columns without their labels
lassign [shapes_box [shapes {psubdiff psubdiffcont}]] x0 y0 x1 y1
lassign [shapes_box [shapes {nmoslvt}]] gx0 gy0 gx1 gy1
erase_area {metal2} $x0 $gy1 [expr {$x0 + 82}] $y1
erase_area {metal2} [expr {$x1 - 82}] $gy1 $x1 $y1
