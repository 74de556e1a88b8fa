# pfet_01v8 mirror, 1:1, under a cascode row biased from its own pin
name       mirror_cascode
primitive  mirror
device     pfet_01v8
w          2.0
l          1.0
fingers    2
multiplier 2
dummies    1
pattern    {KCCK ORRO}
guard      ntap
pins       {R.d nr O.d no R.g ref O.g ref C.d ref C.g bias C.s nr K.d out K.g bias K.s no s src b vdd}
groups     {mirror {R O} cascode {C K}}
