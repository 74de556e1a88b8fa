# Both drain buses cut on the axis, and the right halves labelled with the
# other drain's name: every shape mirrors, but A's right fingers sit on outn
lassign [centre2] sx
set half [expr {(60 + $sx % 2) / 2}]
set gap0 [expr {$sx / 2 - $half}]
set gap1 [expr {($sx + 1) / 2 + $half}]
set p [label_box outp]
set n [label_box outn]
foreach box [list $p $n] {
    lassign $box x0 y0 x1 y1
    erase_area {metal2} $gap0 $y0 $gap1 $y1
    unlabel_area {*}$box
}
lassign $p x0 y0 x1 y1
label_area outp metal2 $x0 $y0 $gap0 $y1
label_area outn metal2 $gap1 $y0 $x1 $y1
lassign $n x0 y0 x1 y1
label_area outn metal2 $x0 $y0 $gap0 $y1
label_area outp metal2 $gap1 $y0 $x1 $y1
