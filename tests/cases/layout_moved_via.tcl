# The leftmost via1 inside the ring moved right by one grid unit
lassign [shapes_box [shapes {psubdiff psubdiffcont}]] x0 y0 x1 y1
set vias {}
foreach shape [shapes {via1}] {
    lassign $shape type a b c d
    if {$a > $x0 && $c < $x1 && $b > $y0 && $d < $y1} {lappend vias $shape}
}
lassign [lindex [lsort -integer -index 1 $vias] 0] type a b c d
erase_area {via1} $a $b $c $d
paint_area metal1 $a $b $c $d
paint_area metal2 $a $b $c $d
paint_area via1 [expr {$a + 1}] $b [expr {$c + 1}] $d
