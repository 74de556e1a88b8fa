# cross_quad with pair a in the outer rows and pair b in the inner ones, so
# that inp holds the gap of both pairs of rows
name       quad_outer_pairs
primitive  cross_quad
device     nfet_01v8_lvt
w          1.0
l          0.25
fingers    2
multiplier 4
dummies    1
pattern    {ABBA DCCD DCCD ABBA}
guard      ptap
pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn A.s sa B.s sa C.s sb D.s sb b vss}
groups     {quad {A B C D}}
