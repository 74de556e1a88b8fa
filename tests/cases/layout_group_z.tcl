# diff_pair_interdigitated with a group naming device Z, which the layout
# does not hold
name       diff_pair_interdigitated
primitive  diff_pair
device     nfet_01v8
w          2.0
l          0.5
fingers    2
multiplier 2
dummies    1
pattern    {ABBA}
guard      ptap
pins       {A.d outp A.g inp B.d outn B.g inn s tail b vss}
groups     {pair {A Z}}
