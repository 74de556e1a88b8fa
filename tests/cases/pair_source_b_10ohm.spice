* diff_pair_interdigitated with 10 Ohm in series with B's source
.subckt diff_pair_interdigitated outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn inn source_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
RB source_b tail 10
.ends
