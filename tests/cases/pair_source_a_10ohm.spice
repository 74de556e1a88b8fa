* diff_pair_interdigitated with 10 Ohm in series with A's source
.subckt diff_pair_interdigitated outp outn inp inn tail vss
XA outp inp source_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
RA source_a tail 10
.ends
