# eight-row cross-quad whose gap nets have no inner bars
name       quad_eight_outer_pairs
primitive  cross_quad
device     nfet_01v8
w          1.0
l          0.15
fingers    2
multiplier 8
dummies    1
pattern    {ABBA DCCD DCCD ABBA ABBA DCCD DCCD ABBA}
guard      ptap
pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn A.s sa B.s sa C.s sb D.s sb b vss}
groups     {quad {A B C D}}
