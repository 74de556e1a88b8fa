* pair cell with B's gate on its source, so no input balances the drains
.subckt diff_pair_interdigitated outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn tail tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
.ends
