# nfet_01v8_lvt cross-quad with 2 um by 1 um fingers and two dummies a row end
name       quad_long
primitive  cross_quad
device     nfet_01v8_lvt
w          2.0
l          1.0
fingers    2
multiplier 4
dummies    2
pattern    {ABBA DCCD CDDC BAAB}
guard      ptap
pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn A.s sa B.s sa C.s sb D.s sb b vss}
groups     {quad {A B C D}}
