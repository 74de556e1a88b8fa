* quad_long: schematic of tests/cases/quad_long.tcl, dummies from each row end to the rail
.subckt quad_long da db dc dd inp inn sa sb vss
XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8
XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8
XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4
XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4
.ends
