* gilbert_pd device table: mismatch samples for tools/devices.tcl

* tools/devices.tcl puts the tt_mm models and .option seed in front.

* Each FET sample sinks 10 uA (5 uA/um) with its drain held at 0.6 V by a
* high-gain loop on its gate. A diode connection would let DIBL shrink the
* gate-voltage spread.
vref ref 0 dc 0.6

.subckt mc_n_l150 ref g1 g2 g3 g4 g5 g6 g7 g8 g9 g10
x1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
x2 d2 g2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
x3 d3 g3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
x4 d4 g4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
x5 d5 g5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
x6 d6 g6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
x7 d7 g7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
x8 d8 g8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
x9 d9 g9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
x10 d10 g10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
i1 0 d1 10u
i2 0 d2 10u
i3 0 d3 10u
i4 0 d4 10u
i5 0 d5 10u
i6 0 d6 10u
i7 0 d7 10u
i8 0 d8 10u
i9 0 d9 10u
i10 0 d10 10u
e1 g1 0 d1 ref 1e4
e2 g2 0 d2 ref 1e4
e3 g3 0 d3 ref 1e4
e4 g4 0 d4 ref 1e4
e5 g5 0 d5 ref 1e4
e6 g6 0 d6 ref 1e4
e7 g7 0 d7 ref 1e4
e8 g8 0 d8 ref 1e4
e9 g9 0 d9 ref 1e4
e10 g10 0 d10 ref 1e4
.ends

.subckt mc_lvt_l150 ref g1 g2 g3 g4 g5 g6 g7 g8 g9 g10
x1 d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
x2 d2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
x3 d3 g3 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
x4 d4 g4 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
x5 d5 g5 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
x6 d6 g6 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
x7 d7 g7 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
x8 d8 g8 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
x9 d9 g9 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
x10 d10 g10 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
i1 0 d1 10u
i2 0 d2 10u
i3 0 d3 10u
i4 0 d4 10u
i5 0 d5 10u
i6 0 d6 10u
i7 0 d7 10u
i8 0 d8 10u
i9 0 d9 10u
i10 0 d10 10u
e1 g1 0 d1 ref 1e4
e2 g2 0 d2 ref 1e4
e3 g3 0 d3 ref 1e4
e4 g4 0 d4 ref 1e4
e5 g5 0 d5 ref 1e4
e6 g6 0 d6 ref 1e4
e7 g7 0 d7 ref 1e4
e8 g8 0 d8 ref 1e4
e9 g9 0 d9 ref 1e4
e10 g10 0 d10 ref 1e4
.ends

.subckt mc_lvt_l250 ref g1 g2 g3 g4 g5 g6 g7 g8 g9 g10
x1 d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
x2 d2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
x3 d3 g3 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
x4 d4 g4 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
x5 d5 g5 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
x6 d6 g6 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
x7 d7 g7 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
x8 d8 g8 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
x9 d9 g9 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
x10 d10 g10 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
i1 0 d1 10u
i2 0 d2 10u
i3 0 d3 10u
i4 0 d4 10u
i5 0 d5 10u
i6 0 d6 10u
i7 0 d7 10u
i8 0 d8 10u
i9 0 d9 10u
i10 0 d10 10u
e1 g1 0 d1 ref 1e4
e2 g2 0 d2 ref 1e4
e3 g3 0 d3 ref 1e4
e4 g4 0 d4 ref 1e4
e5 g5 0 d5 ref 1e4
e6 g6 0 d6 ref 1e4
e7 g7 0 d7 ref 1e4
e8 g8 0 d8 ref 1e4
e9 g9 0 d9 ref 1e4
e10 g10 0 d10 ref 1e4
.ends

* Each res_xhigh_po sample, 1.41 um by 4 um, takes 10 uA with sub and r1 at
* ground
.subckt mc_r_w1410 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
x1 p1 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
x2 p2 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
x3 p3 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
x4 p4 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
x5 p5 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
x6 p6 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
x7 p7 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
x8 p8 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
x9 p9 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
x10 p10 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
i1 0 p1 10u
i2 0 p2 10u
i3 0 p3 10u
i4 0 p4 10u
i5 0 p5 10u
i6 0 p6 10u
i7 0 p7 10u
i8 0 p8 10u
i9 0 p9 10u
i10 0 p10 10u
.ends

* n_l150
xn_l150_1 ref n_l150_1_1 n_l150_1_2 n_l150_1_3 n_l150_1_4 n_l150_1_5 n_l150_1_6 n_l150_1_7 n_l150_1_8 n_l150_1_9 n_l150_1_10 mc_n_l150
xn_l150_2 ref n_l150_2_1 n_l150_2_2 n_l150_2_3 n_l150_2_4 n_l150_2_5 n_l150_2_6 n_l150_2_7 n_l150_2_8 n_l150_2_9 n_l150_2_10 mc_n_l150
xn_l150_3 ref n_l150_3_1 n_l150_3_2 n_l150_3_3 n_l150_3_4 n_l150_3_5 n_l150_3_6 n_l150_3_7 n_l150_3_8 n_l150_3_9 n_l150_3_10 mc_n_l150
xn_l150_4 ref n_l150_4_1 n_l150_4_2 n_l150_4_3 n_l150_4_4 n_l150_4_5 n_l150_4_6 n_l150_4_7 n_l150_4_8 n_l150_4_9 n_l150_4_10 mc_n_l150
xn_l150_5 ref n_l150_5_1 n_l150_5_2 n_l150_5_3 n_l150_5_4 n_l150_5_5 n_l150_5_6 n_l150_5_7 n_l150_5_8 n_l150_5_9 n_l150_5_10 mc_n_l150
xn_l150_6 ref n_l150_6_1 n_l150_6_2 n_l150_6_3 n_l150_6_4 n_l150_6_5 n_l150_6_6 n_l150_6_7 n_l150_6_8 n_l150_6_9 n_l150_6_10 mc_n_l150
xn_l150_7 ref n_l150_7_1 n_l150_7_2 n_l150_7_3 n_l150_7_4 n_l150_7_5 n_l150_7_6 n_l150_7_7 n_l150_7_8 n_l150_7_9 n_l150_7_10 mc_n_l150
xn_l150_8 ref n_l150_8_1 n_l150_8_2 n_l150_8_3 n_l150_8_4 n_l150_8_5 n_l150_8_6 n_l150_8_7 n_l150_8_8 n_l150_8_9 n_l150_8_10 mc_n_l150
xn_l150_9 ref n_l150_9_1 n_l150_9_2 n_l150_9_3 n_l150_9_4 n_l150_9_5 n_l150_9_6 n_l150_9_7 n_l150_9_8 n_l150_9_9 n_l150_9_10 mc_n_l150
xn_l150_10 ref n_l150_10_1 n_l150_10_2 n_l150_10_3 n_l150_10_4 n_l150_10_5 n_l150_10_6 n_l150_10_7 n_l150_10_8 n_l150_10_9 n_l150_10_10 mc_n_l150
xn_l150_11 ref n_l150_11_1 n_l150_11_2 n_l150_11_3 n_l150_11_4 n_l150_11_5 n_l150_11_6 n_l150_11_7 n_l150_11_8 n_l150_11_9 n_l150_11_10 mc_n_l150
xn_l150_12 ref n_l150_12_1 n_l150_12_2 n_l150_12_3 n_l150_12_4 n_l150_12_5 n_l150_12_6 n_l150_12_7 n_l150_12_8 n_l150_12_9 n_l150_12_10 mc_n_l150
xn_l150_13 ref n_l150_13_1 n_l150_13_2 n_l150_13_3 n_l150_13_4 n_l150_13_5 n_l150_13_6 n_l150_13_7 n_l150_13_8 n_l150_13_9 n_l150_13_10 mc_n_l150
xn_l150_14 ref n_l150_14_1 n_l150_14_2 n_l150_14_3 n_l150_14_4 n_l150_14_5 n_l150_14_6 n_l150_14_7 n_l150_14_8 n_l150_14_9 n_l150_14_10 mc_n_l150
xn_l150_15 ref n_l150_15_1 n_l150_15_2 n_l150_15_3 n_l150_15_4 n_l150_15_5 n_l150_15_6 n_l150_15_7 n_l150_15_8 n_l150_15_9 n_l150_15_10 mc_n_l150
xn_l150_16 ref n_l150_16_1 n_l150_16_2 n_l150_16_3 n_l150_16_4 n_l150_16_5 n_l150_16_6 n_l150_16_7 n_l150_16_8 n_l150_16_9 n_l150_16_10 mc_n_l150
xn_l150_17 ref n_l150_17_1 n_l150_17_2 n_l150_17_3 n_l150_17_4 n_l150_17_5 n_l150_17_6 n_l150_17_7 n_l150_17_8 n_l150_17_9 n_l150_17_10 mc_n_l150
xn_l150_18 ref n_l150_18_1 n_l150_18_2 n_l150_18_3 n_l150_18_4 n_l150_18_5 n_l150_18_6 n_l150_18_7 n_l150_18_8 n_l150_18_9 n_l150_18_10 mc_n_l150
xn_l150_19 ref n_l150_19_1 n_l150_19_2 n_l150_19_3 n_l150_19_4 n_l150_19_5 n_l150_19_6 n_l150_19_7 n_l150_19_8 n_l150_19_9 n_l150_19_10 mc_n_l150
xn_l150_20 ref n_l150_20_1 n_l150_20_2 n_l150_20_3 n_l150_20_4 n_l150_20_5 n_l150_20_6 n_l150_20_7 n_l150_20_8 n_l150_20_9 n_l150_20_10 mc_n_l150

* lvt_l150
xlvt_l150_1 ref lvt_l150_1_1 lvt_l150_1_2 lvt_l150_1_3 lvt_l150_1_4 lvt_l150_1_5 lvt_l150_1_6 lvt_l150_1_7 lvt_l150_1_8 lvt_l150_1_9 lvt_l150_1_10 mc_lvt_l150
xlvt_l150_2 ref lvt_l150_2_1 lvt_l150_2_2 lvt_l150_2_3 lvt_l150_2_4 lvt_l150_2_5 lvt_l150_2_6 lvt_l150_2_7 lvt_l150_2_8 lvt_l150_2_9 lvt_l150_2_10 mc_lvt_l150
xlvt_l150_3 ref lvt_l150_3_1 lvt_l150_3_2 lvt_l150_3_3 lvt_l150_3_4 lvt_l150_3_5 lvt_l150_3_6 lvt_l150_3_7 lvt_l150_3_8 lvt_l150_3_9 lvt_l150_3_10 mc_lvt_l150
xlvt_l150_4 ref lvt_l150_4_1 lvt_l150_4_2 lvt_l150_4_3 lvt_l150_4_4 lvt_l150_4_5 lvt_l150_4_6 lvt_l150_4_7 lvt_l150_4_8 lvt_l150_4_9 lvt_l150_4_10 mc_lvt_l150
xlvt_l150_5 ref lvt_l150_5_1 lvt_l150_5_2 lvt_l150_5_3 lvt_l150_5_4 lvt_l150_5_5 lvt_l150_5_6 lvt_l150_5_7 lvt_l150_5_8 lvt_l150_5_9 lvt_l150_5_10 mc_lvt_l150
xlvt_l150_6 ref lvt_l150_6_1 lvt_l150_6_2 lvt_l150_6_3 lvt_l150_6_4 lvt_l150_6_5 lvt_l150_6_6 lvt_l150_6_7 lvt_l150_6_8 lvt_l150_6_9 lvt_l150_6_10 mc_lvt_l150
xlvt_l150_7 ref lvt_l150_7_1 lvt_l150_7_2 lvt_l150_7_3 lvt_l150_7_4 lvt_l150_7_5 lvt_l150_7_6 lvt_l150_7_7 lvt_l150_7_8 lvt_l150_7_9 lvt_l150_7_10 mc_lvt_l150
xlvt_l150_8 ref lvt_l150_8_1 lvt_l150_8_2 lvt_l150_8_3 lvt_l150_8_4 lvt_l150_8_5 lvt_l150_8_6 lvt_l150_8_7 lvt_l150_8_8 lvt_l150_8_9 lvt_l150_8_10 mc_lvt_l150
xlvt_l150_9 ref lvt_l150_9_1 lvt_l150_9_2 lvt_l150_9_3 lvt_l150_9_4 lvt_l150_9_5 lvt_l150_9_6 lvt_l150_9_7 lvt_l150_9_8 lvt_l150_9_9 lvt_l150_9_10 mc_lvt_l150
xlvt_l150_10 ref lvt_l150_10_1 lvt_l150_10_2 lvt_l150_10_3 lvt_l150_10_4 lvt_l150_10_5 lvt_l150_10_6 lvt_l150_10_7 lvt_l150_10_8 lvt_l150_10_9 lvt_l150_10_10 mc_lvt_l150
xlvt_l150_11 ref lvt_l150_11_1 lvt_l150_11_2 lvt_l150_11_3 lvt_l150_11_4 lvt_l150_11_5 lvt_l150_11_6 lvt_l150_11_7 lvt_l150_11_8 lvt_l150_11_9 lvt_l150_11_10 mc_lvt_l150
xlvt_l150_12 ref lvt_l150_12_1 lvt_l150_12_2 lvt_l150_12_3 lvt_l150_12_4 lvt_l150_12_5 lvt_l150_12_6 lvt_l150_12_7 lvt_l150_12_8 lvt_l150_12_9 lvt_l150_12_10 mc_lvt_l150
xlvt_l150_13 ref lvt_l150_13_1 lvt_l150_13_2 lvt_l150_13_3 lvt_l150_13_4 lvt_l150_13_5 lvt_l150_13_6 lvt_l150_13_7 lvt_l150_13_8 lvt_l150_13_9 lvt_l150_13_10 mc_lvt_l150
xlvt_l150_14 ref lvt_l150_14_1 lvt_l150_14_2 lvt_l150_14_3 lvt_l150_14_4 lvt_l150_14_5 lvt_l150_14_6 lvt_l150_14_7 lvt_l150_14_8 lvt_l150_14_9 lvt_l150_14_10 mc_lvt_l150
xlvt_l150_15 ref lvt_l150_15_1 lvt_l150_15_2 lvt_l150_15_3 lvt_l150_15_4 lvt_l150_15_5 lvt_l150_15_6 lvt_l150_15_7 lvt_l150_15_8 lvt_l150_15_9 lvt_l150_15_10 mc_lvt_l150
xlvt_l150_16 ref lvt_l150_16_1 lvt_l150_16_2 lvt_l150_16_3 lvt_l150_16_4 lvt_l150_16_5 lvt_l150_16_6 lvt_l150_16_7 lvt_l150_16_8 lvt_l150_16_9 lvt_l150_16_10 mc_lvt_l150
xlvt_l150_17 ref lvt_l150_17_1 lvt_l150_17_2 lvt_l150_17_3 lvt_l150_17_4 lvt_l150_17_5 lvt_l150_17_6 lvt_l150_17_7 lvt_l150_17_8 lvt_l150_17_9 lvt_l150_17_10 mc_lvt_l150
xlvt_l150_18 ref lvt_l150_18_1 lvt_l150_18_2 lvt_l150_18_3 lvt_l150_18_4 lvt_l150_18_5 lvt_l150_18_6 lvt_l150_18_7 lvt_l150_18_8 lvt_l150_18_9 lvt_l150_18_10 mc_lvt_l150
xlvt_l150_19 ref lvt_l150_19_1 lvt_l150_19_2 lvt_l150_19_3 lvt_l150_19_4 lvt_l150_19_5 lvt_l150_19_6 lvt_l150_19_7 lvt_l150_19_8 lvt_l150_19_9 lvt_l150_19_10 mc_lvt_l150
xlvt_l150_20 ref lvt_l150_20_1 lvt_l150_20_2 lvt_l150_20_3 lvt_l150_20_4 lvt_l150_20_5 lvt_l150_20_6 lvt_l150_20_7 lvt_l150_20_8 lvt_l150_20_9 lvt_l150_20_10 mc_lvt_l150

* lvt_l250
xlvt_l250_1 ref lvt_l250_1_1 lvt_l250_1_2 lvt_l250_1_3 lvt_l250_1_4 lvt_l250_1_5 lvt_l250_1_6 lvt_l250_1_7 lvt_l250_1_8 lvt_l250_1_9 lvt_l250_1_10 mc_lvt_l250
xlvt_l250_2 ref lvt_l250_2_1 lvt_l250_2_2 lvt_l250_2_3 lvt_l250_2_4 lvt_l250_2_5 lvt_l250_2_6 lvt_l250_2_7 lvt_l250_2_8 lvt_l250_2_9 lvt_l250_2_10 mc_lvt_l250
xlvt_l250_3 ref lvt_l250_3_1 lvt_l250_3_2 lvt_l250_3_3 lvt_l250_3_4 lvt_l250_3_5 lvt_l250_3_6 lvt_l250_3_7 lvt_l250_3_8 lvt_l250_3_9 lvt_l250_3_10 mc_lvt_l250
xlvt_l250_4 ref lvt_l250_4_1 lvt_l250_4_2 lvt_l250_4_3 lvt_l250_4_4 lvt_l250_4_5 lvt_l250_4_6 lvt_l250_4_7 lvt_l250_4_8 lvt_l250_4_9 lvt_l250_4_10 mc_lvt_l250
xlvt_l250_5 ref lvt_l250_5_1 lvt_l250_5_2 lvt_l250_5_3 lvt_l250_5_4 lvt_l250_5_5 lvt_l250_5_6 lvt_l250_5_7 lvt_l250_5_8 lvt_l250_5_9 lvt_l250_5_10 mc_lvt_l250
xlvt_l250_6 ref lvt_l250_6_1 lvt_l250_6_2 lvt_l250_6_3 lvt_l250_6_4 lvt_l250_6_5 lvt_l250_6_6 lvt_l250_6_7 lvt_l250_6_8 lvt_l250_6_9 lvt_l250_6_10 mc_lvt_l250
xlvt_l250_7 ref lvt_l250_7_1 lvt_l250_7_2 lvt_l250_7_3 lvt_l250_7_4 lvt_l250_7_5 lvt_l250_7_6 lvt_l250_7_7 lvt_l250_7_8 lvt_l250_7_9 lvt_l250_7_10 mc_lvt_l250
xlvt_l250_8 ref lvt_l250_8_1 lvt_l250_8_2 lvt_l250_8_3 lvt_l250_8_4 lvt_l250_8_5 lvt_l250_8_6 lvt_l250_8_7 lvt_l250_8_8 lvt_l250_8_9 lvt_l250_8_10 mc_lvt_l250
xlvt_l250_9 ref lvt_l250_9_1 lvt_l250_9_2 lvt_l250_9_3 lvt_l250_9_4 lvt_l250_9_5 lvt_l250_9_6 lvt_l250_9_7 lvt_l250_9_8 lvt_l250_9_9 lvt_l250_9_10 mc_lvt_l250
xlvt_l250_10 ref lvt_l250_10_1 lvt_l250_10_2 lvt_l250_10_3 lvt_l250_10_4 lvt_l250_10_5 lvt_l250_10_6 lvt_l250_10_7 lvt_l250_10_8 lvt_l250_10_9 lvt_l250_10_10 mc_lvt_l250
xlvt_l250_11 ref lvt_l250_11_1 lvt_l250_11_2 lvt_l250_11_3 lvt_l250_11_4 lvt_l250_11_5 lvt_l250_11_6 lvt_l250_11_7 lvt_l250_11_8 lvt_l250_11_9 lvt_l250_11_10 mc_lvt_l250
xlvt_l250_12 ref lvt_l250_12_1 lvt_l250_12_2 lvt_l250_12_3 lvt_l250_12_4 lvt_l250_12_5 lvt_l250_12_6 lvt_l250_12_7 lvt_l250_12_8 lvt_l250_12_9 lvt_l250_12_10 mc_lvt_l250
xlvt_l250_13 ref lvt_l250_13_1 lvt_l250_13_2 lvt_l250_13_3 lvt_l250_13_4 lvt_l250_13_5 lvt_l250_13_6 lvt_l250_13_7 lvt_l250_13_8 lvt_l250_13_9 lvt_l250_13_10 mc_lvt_l250
xlvt_l250_14 ref lvt_l250_14_1 lvt_l250_14_2 lvt_l250_14_3 lvt_l250_14_4 lvt_l250_14_5 lvt_l250_14_6 lvt_l250_14_7 lvt_l250_14_8 lvt_l250_14_9 lvt_l250_14_10 mc_lvt_l250
xlvt_l250_15 ref lvt_l250_15_1 lvt_l250_15_2 lvt_l250_15_3 lvt_l250_15_4 lvt_l250_15_5 lvt_l250_15_6 lvt_l250_15_7 lvt_l250_15_8 lvt_l250_15_9 lvt_l250_15_10 mc_lvt_l250
xlvt_l250_16 ref lvt_l250_16_1 lvt_l250_16_2 lvt_l250_16_3 lvt_l250_16_4 lvt_l250_16_5 lvt_l250_16_6 lvt_l250_16_7 lvt_l250_16_8 lvt_l250_16_9 lvt_l250_16_10 mc_lvt_l250
xlvt_l250_17 ref lvt_l250_17_1 lvt_l250_17_2 lvt_l250_17_3 lvt_l250_17_4 lvt_l250_17_5 lvt_l250_17_6 lvt_l250_17_7 lvt_l250_17_8 lvt_l250_17_9 lvt_l250_17_10 mc_lvt_l250
xlvt_l250_18 ref lvt_l250_18_1 lvt_l250_18_2 lvt_l250_18_3 lvt_l250_18_4 lvt_l250_18_5 lvt_l250_18_6 lvt_l250_18_7 lvt_l250_18_8 lvt_l250_18_9 lvt_l250_18_10 mc_lvt_l250
xlvt_l250_19 ref lvt_l250_19_1 lvt_l250_19_2 lvt_l250_19_3 lvt_l250_19_4 lvt_l250_19_5 lvt_l250_19_6 lvt_l250_19_7 lvt_l250_19_8 lvt_l250_19_9 lvt_l250_19_10 mc_lvt_l250
xlvt_l250_20 ref lvt_l250_20_1 lvt_l250_20_2 lvt_l250_20_3 lvt_l250_20_4 lvt_l250_20_5 lvt_l250_20_6 lvt_l250_20_7 lvt_l250_20_8 lvt_l250_20_9 lvt_l250_20_10 mc_lvt_l250

* r_w1410
xr_w1410_1 r_w1410_1_1 r_w1410_1_2 r_w1410_1_3 r_w1410_1_4 r_w1410_1_5 r_w1410_1_6 r_w1410_1_7 r_w1410_1_8 r_w1410_1_9 r_w1410_1_10 mc_r_w1410
xr_w1410_2 r_w1410_2_1 r_w1410_2_2 r_w1410_2_3 r_w1410_2_4 r_w1410_2_5 r_w1410_2_6 r_w1410_2_7 r_w1410_2_8 r_w1410_2_9 r_w1410_2_10 mc_r_w1410
xr_w1410_3 r_w1410_3_1 r_w1410_3_2 r_w1410_3_3 r_w1410_3_4 r_w1410_3_5 r_w1410_3_6 r_w1410_3_7 r_w1410_3_8 r_w1410_3_9 r_w1410_3_10 mc_r_w1410
xr_w1410_4 r_w1410_4_1 r_w1410_4_2 r_w1410_4_3 r_w1410_4_4 r_w1410_4_5 r_w1410_4_6 r_w1410_4_7 r_w1410_4_8 r_w1410_4_9 r_w1410_4_10 mc_r_w1410
xr_w1410_5 r_w1410_5_1 r_w1410_5_2 r_w1410_5_3 r_w1410_5_4 r_w1410_5_5 r_w1410_5_6 r_w1410_5_7 r_w1410_5_8 r_w1410_5_9 r_w1410_5_10 mc_r_w1410
xr_w1410_6 r_w1410_6_1 r_w1410_6_2 r_w1410_6_3 r_w1410_6_4 r_w1410_6_5 r_w1410_6_6 r_w1410_6_7 r_w1410_6_8 r_w1410_6_9 r_w1410_6_10 mc_r_w1410
xr_w1410_7 r_w1410_7_1 r_w1410_7_2 r_w1410_7_3 r_w1410_7_4 r_w1410_7_5 r_w1410_7_6 r_w1410_7_7 r_w1410_7_8 r_w1410_7_9 r_w1410_7_10 mc_r_w1410
xr_w1410_8 r_w1410_8_1 r_w1410_8_2 r_w1410_8_3 r_w1410_8_4 r_w1410_8_5 r_w1410_8_6 r_w1410_8_7 r_w1410_8_8 r_w1410_8_9 r_w1410_8_10 mc_r_w1410
xr_w1410_9 r_w1410_9_1 r_w1410_9_2 r_w1410_9_3 r_w1410_9_4 r_w1410_9_5 r_w1410_9_6 r_w1410_9_7 r_w1410_9_8 r_w1410_9_9 r_w1410_9_10 mc_r_w1410
xr_w1410_10 r_w1410_10_1 r_w1410_10_2 r_w1410_10_3 r_w1410_10_4 r_w1410_10_5 r_w1410_10_6 r_w1410_10_7 r_w1410_10_8 r_w1410_10_9 r_w1410_10_10 mc_r_w1410
xr_w1410_11 r_w1410_11_1 r_w1410_11_2 r_w1410_11_3 r_w1410_11_4 r_w1410_11_5 r_w1410_11_6 r_w1410_11_7 r_w1410_11_8 r_w1410_11_9 r_w1410_11_10 mc_r_w1410
xr_w1410_12 r_w1410_12_1 r_w1410_12_2 r_w1410_12_3 r_w1410_12_4 r_w1410_12_5 r_w1410_12_6 r_w1410_12_7 r_w1410_12_8 r_w1410_12_9 r_w1410_12_10 mc_r_w1410
xr_w1410_13 r_w1410_13_1 r_w1410_13_2 r_w1410_13_3 r_w1410_13_4 r_w1410_13_5 r_w1410_13_6 r_w1410_13_7 r_w1410_13_8 r_w1410_13_9 r_w1410_13_10 mc_r_w1410
xr_w1410_14 r_w1410_14_1 r_w1410_14_2 r_w1410_14_3 r_w1410_14_4 r_w1410_14_5 r_w1410_14_6 r_w1410_14_7 r_w1410_14_8 r_w1410_14_9 r_w1410_14_10 mc_r_w1410
xr_w1410_15 r_w1410_15_1 r_w1410_15_2 r_w1410_15_3 r_w1410_15_4 r_w1410_15_5 r_w1410_15_6 r_w1410_15_7 r_w1410_15_8 r_w1410_15_9 r_w1410_15_10 mc_r_w1410
xr_w1410_16 r_w1410_16_1 r_w1410_16_2 r_w1410_16_3 r_w1410_16_4 r_w1410_16_5 r_w1410_16_6 r_w1410_16_7 r_w1410_16_8 r_w1410_16_9 r_w1410_16_10 mc_r_w1410
xr_w1410_17 r_w1410_17_1 r_w1410_17_2 r_w1410_17_3 r_w1410_17_4 r_w1410_17_5 r_w1410_17_6 r_w1410_17_7 r_w1410_17_8 r_w1410_17_9 r_w1410_17_10 mc_r_w1410
xr_w1410_18 r_w1410_18_1 r_w1410_18_2 r_w1410_18_3 r_w1410_18_4 r_w1410_18_5 r_w1410_18_6 r_w1410_18_7 r_w1410_18_8 r_w1410_18_9 r_w1410_18_10 mc_r_w1410
xr_w1410_19 r_w1410_19_1 r_w1410_19_2 r_w1410_19_3 r_w1410_19_4 r_w1410_19_5 r_w1410_19_6 r_w1410_19_7 r_w1410_19_8 r_w1410_19_9 r_w1410_19_10 mc_r_w1410
xr_w1410_20 r_w1410_20_1 r_w1410_20_2 r_w1410_20_3 r_w1410_20_4 r_w1410_20_5 r_w1410_20_6 r_w1410_20_7 r_w1410_20_8 r_w1410_20_9 r_w1410_20_10 mc_r_w1410

.control
set num_threads=1
set temp = 27
op
set rows = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 )
set cols = ( 1 2 3 4 5 6 7 8 9 10 )
let samples = vector(200)
foreach kind n_l150 lvt_l150 lvt_l250 r_w1410
  let index = 0
  foreach row $rows
    foreach col $cols
      let samples[index] = v({$kind}_{$row}_{$col})
      let index = index + 1
    end
  end
  echo volt {$kind} 27 = $&samples
end
.endc

.end
