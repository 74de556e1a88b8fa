* quad_eight_no_dummies: schematic of tests/cases/quad_eight_no_dummies.tcl,
* no dummies
.subckt quad_eight_no_dummies da db dc dd inp inn sa sb vss
XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=8
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=8
XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=8
.ends
