# ntap ring on vdd, in the n-well, around one pfet_01v8
name       guard_ring_ntap
primitive  guard_ring
device     pfet_01v8
w          1.0
l          0.15
fingers    1
multiplier 1
dummies    0
pattern    {A}
guard      ntap
pins       {A.d d A.g g A.s s b vdd}
