# the middle rows lie 15.01 um from the middle of the ring's upper and
# lower contacts, past the 15 um reach of a tap (LU.2)
name       quad_reach_tall_past
primitive  cross_quad
device     nfet_01v8_lvt
w          3.935
l          1.6
fingers    4
multiplier 4
dummies    1
pattern    {ABBA DCCD CDDC BAAB}
guard      ptap
pins       {A.d outp B.d outn C.d outp D.d outn A.g inp D.g inp B.g inn C.g inn A.s nsa B.s nsa C.s nsb D.s nsb b vss}
groups     {quad {A B C D}}
