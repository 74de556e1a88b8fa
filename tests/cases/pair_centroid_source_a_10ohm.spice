* diff_pair_centroid with 10 Ohm in series with A's source
.subckt diff_pair_centroid outp outn inp inn tail vdd
XA outp inp source_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4
XD vdd vdd tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4
RA source_a tail 10
.ends
