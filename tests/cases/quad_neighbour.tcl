# A beside C in one row; one-finger units and joined drains let the rows
# share their regions, so only the one-pair-a-row rule can refuse it
name       quad_neighbour
primitive  cross_quad
device     nfet_01v8_lvt
w          1.0
l          0.25
fingers    1
multiplier 4
dummies    1
pattern    {ACCA DBBD BDDB CAAC}
guard      ptap
pins       {A.d outp C.d outp B.d outn D.d outn A.g inp D.g inp B.g inn C.g inn A.s nsa B.s nsa C.s nsb D.s nsb b vss}
groups     {quad {A B C D}}
