* cross_quad with A in two halves, the first behind 10 Ohm and the second
* behind 5 Ohm, each with 10 pF
.subckt cross_quad da db dc dd inp inn sa sb vss
RA1 inp inp__a1 10
CA1 inp__a1 vss 10p
RA2 inp inp__a2 5
CA2 inp__a2 vss 10p
XA1 da inp__a1 sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XA2 sa inp__a2 da vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
.ends
