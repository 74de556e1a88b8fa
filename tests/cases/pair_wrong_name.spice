* pair cell under another subcircuit name, so the bench finds no DUT
.subckt diff_pair_renamed outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
.ends
