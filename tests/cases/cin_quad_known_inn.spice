* cross_quad with 20 fF from inn to vss and 10 fF from inn to inp
.subckt cross_quad da db dc dd inp inn sa sb vss
XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
CGROUND inn vss 20f
CCOUPLE inn inp 10f
.ends
