* resistor cell cut off mid-line, without its .ends
.subckt resistor_array a0 a1 b0 b1 vss
XA1 a0 a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XA2 a0 a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XB1 b0 b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=
