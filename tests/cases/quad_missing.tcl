# a cross-quad dict without its pins
name       quad_missing
primitive  cross_quad
device     nfet_01v8_lvt
w          1.0
l          0.25
fingers    2
multiplier 4
dummies    1
pattern    {ABBA DCCD CDDC BAAB}
guard      ptap
groups     {quad {A B C D}}
