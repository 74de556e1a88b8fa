# pfet_01v8 pair in two rows, each device on one diagonal, in its ring's n-well
name       diff_pair_centroid
primitive  diff_pair
device     pfet_01v8
w          2.0
l          0.5
fingers    2
multiplier 2
dummies    1
pattern    {AB BA}
guard      ntap
pins       {A.d outp A.g inp B.d outn B.g inn s tail b vdd}
groups     {pair {A B}}
