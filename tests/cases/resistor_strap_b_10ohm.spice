* resistor_array with 10 Ohm in series with B, between b0 and B's units
.subckt resistor_array a0 a1 b0 b1 vss
XA1 a0 a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XA2 a0 a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XB1 strap_b b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XB2 strap_b b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XDUM1 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XDUM2 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
RSTRAP b0 strap_b 10
.ends
