* pair cell leaking about 36.0 nA (0.090 % of 40 uA) from tail to vss at ff, 85 C
.subckt diff_pair_interdigitated outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
RLEAK tail vss 9.65meg
.ends
