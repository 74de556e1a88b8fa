* mirror_cascode with 10 Ohm in series with R's source
.subckt mirror_cascode ref out bias nr no src vdd
XR nr ref source_r vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XO no ref src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XC ref bias nr vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XK out bias no vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
RR source_r src 10
.ends
