* quad_pfet: schematic of tests/cases/quad_pfet.tcl, dummies from each row end to the rail
.subckt quad_pfet da db dc dd inp inn sa sb vdd
XA da inp sa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=8
XB db inn sa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=8
XC dc inn sb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=8
XD dd inp sb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=8
XDSA vdd vdd sa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=4
XDSB vdd vdd sb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=4
.ends
