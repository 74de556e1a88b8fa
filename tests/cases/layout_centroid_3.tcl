# Gate of the fourth finger from the left (B, just left of the axis)
# drawn 3 grid units longer to its left, into B's drain region
set gates [lsort -integer -index 1 [shapes {nmos}]]
lassign [lindex $gates 4] type gx0 gy0 gx1 gy1
paint_area poly [expr {$gx0 - 3}] $gy0 $gx0 $gy1
