# Left end dummy erased: its gate and poly, its outer region, and the li
# that ties them to the ring, leaving the gate straps above the row
set gates [lsort -integer -index 1 [shapes {nmos}]]
lassign [lindex $gates 0] type gx0 gy0 gx1 gy1
lassign [shapes_box [shapes {psubdiff psubdiffcont}]] x0 y0 x1 y1
set inner [expr {$x0 + 82}]
erase_area {ndiff ndiffc nmos poly polycont} $inner [expr {$gy0 - 100}] $gx1 [expr {$gy1 + 30}]
erase_area {locali} $inner [expr {$gy0 - 100}] $gx1 [expr {$gy1 - 50}]
