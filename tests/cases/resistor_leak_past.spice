* resistor cell leaking about 12 nA (0.12 % of 10 uA) from a0 to vss at tt, 27 C
.subckt resistor_array a0 a1 b0 b1 vss
XA1 a0 a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XA2 a0 a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XB1 b0 b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XB2 b0 b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XDUM1 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XDUM2 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
RLEAK a0 vss 3.96meg
.ends
