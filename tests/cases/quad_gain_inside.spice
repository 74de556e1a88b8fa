* cross-quad cell whose A gate sees 0.0111 of the differential input, so the
* slope of pair a's drain-current difference is 0.0111 of the pair's own
.subckt cross_quad da db dc dd inp inn sa sb vss
Rtop inp ga 988.9k
Rbottom ga inn 11.1k
XA da ga sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XB db inn sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XC dc inn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XD dd inp sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=8
XDSA vss vss sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
XDSB vss vss sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 m=4
.ends
