* resistor cell under another subcircuit name, so the bench finds no DUT
.subckt resistor_array_renamed a0 a1 b0 b1 vss
XA1 a0 a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XA2 a0 a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XB1 b0 b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XB2 b0 b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XDUM1 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
XDUM2 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.4
.ends
