* gilbert_pd: Gilbert-cell phase detector, sizes of blocks/gilbert_pd/sizes.tcl
* Tail mirror 1:8 on ibias, lower pair M1 M2 (nfet_01v8) on input 1, quad A to
* D (nfet_01v8_lvt) on input 2 behind the gate resistors, res_xhigh_po loads.
* A and B share ns_a, C and D share ns_b; A and C drive out_p, B and D out_n.
.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n ibias vdd vss
XTR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XTO tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8
XM1 ns_a in1_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2
XM2 ns_b in1_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2
XA out_p g2_p ns_a vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 m=4 mult=4
XB out_n g2_n ns_a vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 m=4 mult=4
XC out_p g2_n ns_b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 m=4 mult=4
XD out_n g2_p ns_b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 m=4 mult=4
XLP1 vdd out_p vss sky130_fd_pr__res_xhigh_po_5p73 l=14.095
XLN1 vdd out_n vss sky130_fd_pr__res_xhigh_po_5p73 l=14.095
XGP1 in2_p g2_p vss sky130_fd_pr__res_xhigh_po_2p85 l=0.65
XGN1 in2_n g2_n vss sky130_fd_pr__res_xhigh_po_2p85 l=0.65
.ends
