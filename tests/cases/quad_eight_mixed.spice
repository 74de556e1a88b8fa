* quad_eight_mixed: schematic of tests/cases/quad_eight_mixed.tcl, rows end
* in a drain, so the dummies run from there to the rail
.subckt quad_eight_mixed da db dc dd inp inn sa sb vss
XA da inp sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8
XB db inn sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8
XD dd inp sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8
XDUMMYDA vss vss da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XDUMMYDB vss vss db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XDUMMYDC vss vss dc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XDUMMYDD vss vss dd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
.ends
