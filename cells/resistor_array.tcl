# Two matched res_xhigh_po resistors, each two units in parallel, with both
# ends of each on pins of their own
name       resistor_array
primitive  resistor_array
device     res_xhigh_po
w          1.41
l          6.4
fingers    1
multiplier 2
dummies    1
pattern    {ABBA}
guard      ptap
pins       {A.r0 a0 A.r1 a1 B.r0 b0 B.r1 b1 b vss}
groups     {resistors {A B}}
