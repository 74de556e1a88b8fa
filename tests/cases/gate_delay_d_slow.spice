* cross_quad with D in two halves, the first behind 5 Ohm and the second
* behind 10 Ohm, each with 10 pF
.subckt cross_quad da db dc dd inp inn sa sb vss
RD1 inp inp__d1 5
CD1 inp__d1 vss 10p
RD2 inp inp__d2 10
CD2 inp__d2 vss 10p
XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XD1 dd inp__d1 sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XD2 sb inp__d2 dd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
.ends
