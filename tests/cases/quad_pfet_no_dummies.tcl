# pfet_01v8 cross-quad of one-finger units without end dummies, in an ntap ring
name       quad_pfet_no_dummies
primitive  cross_quad
device     pfet_01v8
w          1.0
l          0.15
fingers    1
multiplier 4
dummies    0
pattern    {CDDC BAAB ABBA DCCD}
guard      ntap
pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn A.s sa B.s sa C.s sb D.s sb b vdd}
groups     {quad {A B C D}}
