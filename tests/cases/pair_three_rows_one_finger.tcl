# B over AA over B with one-finger units: each B row is a lone unit that
# starts in a source and ends in a drain, so it cannot mirror onto itself
name       pair_three_rows_one_finger
primitive  diff_pair
device     nfet_01v8
w          2.0
l          0.155
fingers    1
multiplier 2
dummies    1
pattern    {B AA B}
guard      ptap
pins       {A.d outp A.g inp B.d outn B.g inn s tail b vss}
groups     {pair {A B}}
