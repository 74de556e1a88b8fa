* cross_quad: nfet_01v8_lvt cross-quad, ABBA DCCD CDDC BAAB, two 1 um / 0.25 um
* fingers a unit. Pair A B shares sa and pair C D shares sb; A and D take inp,
* B and C take inn. Each row ends in its pair's source, so the end dummies run
* from sa (XDSA, rows ABBA and BAAB) or sb (XDSB) to vss, gate on vss.
.subckt cross_quad da db dc dd inp inn sa sb vss
XA da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
.ends
