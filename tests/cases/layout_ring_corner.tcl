# Ring corner square erased at the top right, so that the top side and the
# right side touch only at one corner point. The ring stays one piece
# through its other three corners.
lassign [shapes_box [shapes {psubdiff psubdiffcont}]] x0 y0 x1 y1
erase_area {psubdiff psubdiffcont} [expr {$x1 - 82}] [expr {$y1 - 82}] $x1 $y1
