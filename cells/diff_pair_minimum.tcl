# as diff_pair_interdigitated at the smallest lvt finger the kit models
name       diff_pair_minimum
primitive  diff_pair
device     nfet_01v8_lvt
w          0.42
l          0.15
fingers    2
multiplier 2
dummies    1
pattern    {ABBA}
guard      ptap
pins       {A.d outp A.g inp B.d outn B.g inn s tail b vss}
groups     {pair {A B}}
