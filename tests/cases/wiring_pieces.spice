* wiring_pieces, extracted by Magic
.subckt wiring_pieces da inp inn sa vss
X0 da__label1xt0 inp__label6xt0 sa__label0xt0 vss__label8xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X1 da__label1xt1 inn__label7xt0 sa__label0xt1 vss__label8xt0 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
Rw0 inp inp__label6xn1 0.211438
Rw1 inp__label6xn1 inp__label6xt0 244.833
Rw2 inn inn__label7xn0 0.211438
Rw3 inn__label7xn0 inn__label7xt0 244.833
Rw4 sa sa__label0xt0 16.2244
Rw5 sa sa__label0xt1 16.2244
Cw0 inp__label6xn1 inn__label7xn0 1e-15
Cw1 inn__label7xn0 inp__label6xt0 2.5e-15
Cw2 inp__label6xn1 vss 4e-15
Cw3 sa__label0xt0 vss 0.5f
Cw4 sa__label0xt1 inp__label6xt0 0.25e-15
Cw5 inp__label6xn1 inp__label6xt0 9e-15
.ends wiring_pieces
