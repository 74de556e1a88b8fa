* diff_pair_interdigitated with two sources that hold tail at different
* voltages, so the operating point fails
.subckt diff_pair_interdigitated outp outn inp inn tail vss
XA outp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XD vss vss tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
VLOW tail vss 0.3
VHIGH tail vss 0.4
.ends
