* wiring_no_caps, extracted without parasitics
.subckt wiring_no_caps a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
.ends
