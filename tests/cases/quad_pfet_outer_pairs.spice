* quad_pfet_outer_pairs: schematic of tests/cases/quad_pfet_outer_pairs.tcl,
* rows end in B's or C's drain, so the dummies run from there to the rail
.subckt quad_pfet_outer_pairs da db dc dd inp inn sa sb vdd
XA da inp sa vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.35 m=12
XB db inn sa vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.35 m=12
XC dc inn sb vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.35 m=12
XD dd inp sb vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.35 m=12
XDUMMYDB vdd vdd db vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.35 m=4
XDUMMYDC vdd vdd dc vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.35 m=4
.ends
