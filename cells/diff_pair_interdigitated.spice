* diff_pair_interdigitated: nfet_01v8 pair, ABBA, two 2 um / 0.5 um fingers a unit
* XD is the end dummy at each row end: it shares the tail region, and its
* gate and outer region sit on vss.
.subckt diff_pair_interdigitated outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XD vss vss tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
.ends
