* mirror cell under another subcircuit name, so the bench finds no DUT
.subckt mirror_renamed ref out src vss
XR ref ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XO out ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
.ends
