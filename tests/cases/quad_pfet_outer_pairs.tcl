# pfet_01v8 cross-quad of three-finger units with pair a in the outer rows, in an ntap ring
name       quad_pfet_outer_pairs
primitive  cross_quad
device     pfet_01v8
w          0.75
l          0.35
fingers    3
multiplier 4
dummies    1
pattern    {BAAB CDDC CDDC BAAB}
guard      ntap
pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn A.s sa B.s sa C.s sb D.s sb b vdd}
groups     {quad {A B C D}}
