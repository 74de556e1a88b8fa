# the multiplier dict has lost the unit count of O
name       mirror_garbled
primitive  mirror
device     nfet_01v8
w          2.0
l          1.0
fingers    2
multiplier {R 2 O}
dummies    1
pattern    {OROORO}
guard      ptap
pins       {R.d ref O.d out g ref s src b vss}
groups     {mirror {R O}}
