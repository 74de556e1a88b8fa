* mirror_simple with two sources that hold src at different voltages, so
* the operating point fails
.subckt mirror_simple ref out src vss
XR ref ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XO out ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
XD vss vss src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
VLOW src vss 0
VHIGH src vss 0.1
.ends
