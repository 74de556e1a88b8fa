* mirror_simple with 10 Ohm in series with R's source
.subckt mirror_simple ref out src vss
XR ref ref source_r vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XO out ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
RR source_r src 10
.ends
