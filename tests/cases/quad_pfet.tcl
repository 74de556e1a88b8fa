# pfet_01v8 cross-quad in an ntap ring on vdd, 0.35 um fingers
name       quad_pfet
primitive  cross_quad
device     pfet_01v8
w          1.0
l          0.35
fingers    2
multiplier 4
dummies    1
pattern    {ABBA DCCD CDDC BAAB}
guard      ntap
pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn A.s sa B.s sa C.s sb D.s sb b vdd}
groups     {quad {A B C D}}
