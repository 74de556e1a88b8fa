# as diff_pair_interdigitated with one-finger units: the row ends in A's drain
name       diff_pair_single_finger
primitive  diff_pair
device     nfet_01v8
w          2.0
l          0.5
fingers    1
multiplier 2
dummies    1
pattern    {ABBA}
guard      ptap
pins       {A.d outp A.g inp B.d outn B.g inn s tail b vss}
groups     {pair {A B}}
