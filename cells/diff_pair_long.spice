* diff_pair_long: nfet_01v8 pair, ABBA, four 10 um / 4 um fingers a unit
* XD is the end dummy at each row end: it shares the tail region, and its
* gate and outer region sit on vss.
.subckt diff_pair_long outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=8
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=8
XD vss vss tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=2
.ends
