# Straps between the rows of a cell: metal1 columns beside the rows, metal2
# runs out to them, via1 landings

# Vertical metal1 column centred on x, as wide as a via1 landing.
proc kindred::column {x y0 y1} {
    set half [expr {[rule via1] / 2}]
    paint_rect m1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Metal2 run at the height of a bus or pad rectangle, from the rectangle out
# to x, ending in a via1 landing centred on x.
proc kindred::run_out {rect x} {
    lassign $rect x0 y0 x1 y1
    set yc [expr {($y0 + $y1) / 2}]
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    set half [expr {min($landing, ($y1 - $y0) / 2)}]
    if {$x < $x0} {
        paint_rect m2 [expr {$x - $landing}] [expr {$yc - $half}] $x1 [expr {$yc + $half}]
    } else {
        paint_rect m2 $x0 [expr {$yc - $half}] [expr {$x + $landing}] [expr {$yc + $half}]
    }
    via1_pad $x $yc
    return $yc
}

# A gate pad (metal1) lifted to metal2 by a via1 at its centre.
proc kindred::lift_pad {pad} {
    lassign $pad x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    via1_pad $xc $yc
    set landing [expr {[rule via1] / 2 + [rule m_via1_end]}]
    return [list [expr {$xc - $landing}] [expr {$yc - $landing}] \
        [expr {$xc + $landing}] [expr {$yc + $landing}]]
}
