* mirror_cascode with 10 Ohm in series with O's source
.subckt mirror_cascode ref out bias nr no src vdd
XR nr ref src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XO no ref source_o vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XC ref bias nr vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XK out bias no vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
RO source_o src 10
.ends
