* diff_pair_centroid with 10 Ohm in series with B's source
.subckt diff_pair_centroid outp outn inp inn tail vdd
XA outp inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4
XB outn inn source_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4
XD vdd vdd tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4
RB source_b tail 10
.ends
