# eight-row cross-quad of one-finger units without end dummies
name       quad_eight_no_dummies
primitive  cross_quad
device     nfet_01v8_lvt
w          0.5
l          0.25
fingers    1
multiplier 8
dummies    0
pattern    {ABBA DCCD CDDC BAAB ABBA DCCD CDDC BAAB}
guard      ptap
pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn A.s sa B.s sa C.s sb D.s sb b vss}
groups     {quad {A B C D}}
