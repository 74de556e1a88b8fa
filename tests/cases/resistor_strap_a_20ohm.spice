* resistor_array with 20 Ohm in series with A, between a0 and A's units
.subckt resistor_array a0 a1 b0 b1 vss
XA1 strap_a a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XA2 strap_a a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XB1 b0 b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XB2 b0 b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XDUM1 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XDUM2 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
RSTRAP a0 strap_a 20
.ends
