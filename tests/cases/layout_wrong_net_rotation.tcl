# Every metal1 column outside the ring cut half way up, so that each net
# splits into its top-row and bottom-row halves. The bottom halves are
# labelled with their own names, but for outp and outn with each other's
lassign [centre2] sx sy
lassign [shapes_box [shapes {nsubdiff nsubdiffcont}]] x0 y0 x1 y1
lassign [shapes_box [shapes]] bx0 by0 bx1 by1
set half [expr {(60 + $sy % 2) / 2}]
set cut0 [expr {$sy / 2 - $half}]
set cut1 [expr {($sy + 1) / 2 + $half}]
erase_area {metal1} $bx0 $cut0 $x0 $cut1
erase_area {metal1} $x1 $cut0 $bx1 $cut1
foreach {net name} {inp inp inn inn tail tail outp outn outn outp} {
    foreach label [labels] {
        lassign $label text type a b c d
        if {$text ne $net} continue
        label_area $name $type [expr {$sx - $c}] [expr {$sy - $d}] [expr {$sx - $a}] [expr {$sy - $b}]
        break
    }
}
