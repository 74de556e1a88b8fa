# ptap ring test cell with three one-finger units in a row, whose middle
# unit cannot mirror onto itself
name       ring_three_units
primitive  guard_ring
device     nfet_01v8
w          1.0
l          0.15
fingers    1
multiplier 3
dummies    0
pattern    {AAA}
guard      ptap
pins       {A.d d A.g g A.s s b vss}
