# eight-row cross-quad whose second and third rows belong to different pairs
name       quad_eight_mixed
primitive  cross_quad
device     nfet_01v8
w          0.42
l          0.15
fingers    1
multiplier 8
dummies    1
pattern    {ABBA DCCD BAAB CDDC CDDC BAAB DCCD ABBA}
guard      ptap
pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn A.s sa B.s sa C.s sb D.s sb b vss}
groups     {quad {A B C D}}
