* quad_pfet_no_dummies: schematic of tests/cases/quad_pfet_no_dummies.tcl,
* no dummies
.subckt quad_pfet_no_dummies da db dc dd inp inn sa sb vdd
XA da inp sa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
XB db inn sa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
XC dc inn sb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
XD dd inp sb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
.ends
