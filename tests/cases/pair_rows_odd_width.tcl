# rotated rows of three and two one-finger units at l 0.155: AB is an odd
# count of grid steps narrower than AAB, so the two cannot share an axis
name       pair_rows_odd_width
primitive  diff_pair
device     nfet_01v8
w          2.0
l          0.155
fingers    1
multiplier 8
dummies    1
pattern    {AAB ABB AB BA BBA BAA}
guard      ptap
pins       {A.d outp A.g inp B.d outn B.g inn s tail b vss}
groups     {pair {A B}}
