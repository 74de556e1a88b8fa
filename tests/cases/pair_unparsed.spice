* pair cell cut off mid-line, without its .ends
.subckt diff_pair_interdigitated outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=
