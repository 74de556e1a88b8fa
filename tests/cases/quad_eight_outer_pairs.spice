* quad_eight_outer_pairs: schematic of
* tests/cases/quad_eight_outer_pairs.tcl, dummies from each row end to the
* rail
.subckt quad_eight_outer_pairs da db dc dd inp inn sa sb vss
XA da inp sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16
XB db inn sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16
XC dc inn sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16
XD dd inp sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16
XDUMMYSA vss vss sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
XDUMMYSB vss vss sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8
.ends
