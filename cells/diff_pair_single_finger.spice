* diff_pair_single_finger: nfet_01v8 pair, ABBA, one 2 um / 0.5 um finger a unit
* The row ends in A's drain, so XD, the end dummy at each row end, shares
* outp, with its gate and outer region on vss.
.subckt diff_pair_single_finger outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
XD vss vss outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
.ends
