# Outermost metal1 net column on the left, outside the ring, made 0.57 um
# longer at its top end; its mirror image on the right is left alone
lassign [shapes_box [shapes {metal1}]] bx0 by0 bx1 by1
set top {}
foreach shape [shapes {metal1}] {
    lassign $shape type a b c d
    if {$a == $bx0 && ($top eq "" || $d > [lindex $top 3])} {set top [list $a $b $c $d]}
}
lassign $top a b c d
paint_area metal1 $a $d $c [expr {$d + 114}]
