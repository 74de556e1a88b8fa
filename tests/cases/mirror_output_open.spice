* mirror cell whose output device drains into ref instead of out, so no
* current reaches out
.subckt mirror_simple ref out src vss
XR ref ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XO ref ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
.ends
