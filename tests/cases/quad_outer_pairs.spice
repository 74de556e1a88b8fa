* quad_outer_pairs: schematic of tests/cases/quad_outer_pairs.tcl, dummies
* from each row end to the rail
.subckt quad_outer_pairs da db dc dd inp inn sa sb vss
XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
.ends
