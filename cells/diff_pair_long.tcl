# as diff_pair_interdigitated with long, wide four-finger units
name       diff_pair_long
primitive  diff_pair
device     nfet_01v8
w          10.0
l          4.0
fingers    4
multiplier 2
dummies    1
pattern    {ABBA}
guard      ptap
pins       {A.d outp A.g inp B.d outn B.g inn s tail b vss}
groups     {pair {A B}}
