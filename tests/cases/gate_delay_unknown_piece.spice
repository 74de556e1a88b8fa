* cross_quad whose A gates sit on a piece of inp that the AC run never saw
.subckt cross_quad da db dc dd inp inn sa sb vss
XA da inp__9 sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
.ends
