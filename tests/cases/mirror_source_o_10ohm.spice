* mirror_simple with 10 Ohm in series with O's source
.subckt mirror_simple ref out src vss
XR ref ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XO out ref source_o vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
RO source_o src 10
.ends
