* quad_wide: schematic of tests/cases/quad_wide.tcl, dummies from each row end to the rail
.subckt quad_wide da db dc dd inp inn sa sb vss
XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=32
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=32
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=32
XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=32
XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=4
XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=4
.ends
