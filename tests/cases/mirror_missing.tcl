# a mirror dict without its pins
name       mirror_missing
primitive  mirror
device     nfet_01v8
w          2.0
l          1.0
fingers    2
multiplier {R 2 O 4}
dummies    1
pattern    {OROORO}
guard      ptap
groups     {mirror {R O}}
