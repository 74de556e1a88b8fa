# the pins dict has lost the net of B.r1
name       resistor_garbled
primitive  resistor_array
device     res_xhigh_po
w          1.41
l          6.4
fingers    1
multiplier 2
dummies    1
pattern    {ABBA}
guard      ptap
pins       {A.r0 a0 A.r1 a1 B.r0 b0 B.r1 b vss}
groups     {resistors {A B}}
