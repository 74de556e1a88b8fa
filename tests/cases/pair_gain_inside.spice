* pair cell whose A gate sees 0.0135 of the differential input, so the slope
* of the drain-current difference is 0.0135 of the pair's own
.subckt diff_pair_interdigitated outp outn inp inn tail vss
Rtop inp ga 986.5k
Rbottom ga inn 13.5k
XA outp ga tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
.ends
