# nfet_01v8 cascoded mirror of one-finger units, whose cascode row is
# narrower than its mirror row
name       mirror_cascode_narrow
primitive  mirror
device     nfet_01v8
w          0.42
l          0.15
fingers    1
multiplier {R 2 O 4 C 2 K 4}
dummies    1
pattern    {CKKKKC OROORO}
guard      ptap
pins       {R.d nr O.d no R.g ref O.g ref C.d ref C.g bias C.s nr K.d out K.g bias K.s no s src b vss}
groups     {mirror {R O} cascode {C K}}
