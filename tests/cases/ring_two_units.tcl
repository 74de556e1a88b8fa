# ptap ring test cell with two one-finger units in a row
name       ring_two_units
primitive  guard_ring
device     nfet_01v8
w          1.0
l          0.15
fingers    1
multiplier 2
dummies    0
pattern    {AA}
guard      ptap
pins       {A.d d A.g g A.s s b vss}
