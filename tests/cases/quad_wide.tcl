# nfet_01v8_lvt cross-quad of narrow fingers in long rows, eight units a device
name       quad_wide
primitive  cross_quad
device     nfet_01v8_lvt
w          0.5
l          0.25
fingers    4
multiplier 8
dummies    1
pattern    {ABBAABBA DCCDDCCD CDDCCDDC BAABBAAB}
guard      ptap
pins       {A.d da B.d db C.d dc D.d dd A.g inp D.g inp B.g inn C.g inn A.s sa B.s sa C.s sb D.s sb b vss}
groups     {quad {A B C D}}
