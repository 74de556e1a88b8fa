* pair cell leaking about 36 nA (0.09 % of 40 uA) from tail to vss at tt, 27 C
.subckt diff_pair_interdigitated outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
RLEAK tail vss 8.5meg
.ends
