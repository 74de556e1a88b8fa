# The stub of layout_column_stub.tcl on the outermost column at each side,
# so that the two stubs are each other's mirror image
lassign [shapes_box [shapes {metal1}]] bx0 by0 bx1 by1
set left {}
set right {}
foreach shape [shapes {metal1}] {
    lassign $shape type a b c d
    if {$a == $bx0 && ($left eq "" || $d > [lindex $left 3])} {set left [list $a $b $c $d]}
    if {$c == $bx1 && ($right eq "" || $d > [lindex $right 3])} {set right [list $a $b $c $d]}
}
foreach column [list $left $right] {
    lassign $column a b c d
    paint_area metal1 $a $d $c [expr {$d + 114}]
}
