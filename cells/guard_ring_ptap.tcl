# ptap ring on vss around one nfet_01v8, tying its body
name       guard_ring_ptap
primitive  guard_ring
device     nfet_01v8
w          1.0
l          0.15
fingers    1
multiplier 1
dummies    0
pattern    {A}
guard      ptap
pins       {A.d d A.g g A.s s b vss}
