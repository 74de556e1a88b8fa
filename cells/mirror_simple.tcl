# nfet_01v8 mirror, 1:2, the output units around and between the reference units
name       mirror_simple
primitive  mirror
device     nfet_01v8
w          2.0
l          1.0
fingers    2
multiplier {R 2 O 4}
dummies    1
pattern    {OROORO}
guard      ptap
pins       {R.d ref O.d out g ref s src b vss}
groups     {mirror {R O}}
