* diff_pair_minimum: nfet_01v8_lvt pair, ABBA, two 0.42 um / 0.15 um fingers a unit
* XD is the end dummy at each row end: it shares the tail region, and its
* gate and outer region sit on vss.
.subckt diff_pair_minimum outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4
XB outn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4
XD vss vss tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2
.ends
