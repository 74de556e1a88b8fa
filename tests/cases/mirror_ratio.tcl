# a 1:1 ratio in a pattern that holds four O units for two R units
name       mirror_ratio
primitive  mirror
device     nfet_01v8
w          2.0
l          1.0
fingers    2
multiplier {R 2 O 2}
dummies    1
pattern    {OROORO}
guard      ptap
pins       {R.d ref O.d out g ref s src b vss}
groups     {mirror {R O}}
