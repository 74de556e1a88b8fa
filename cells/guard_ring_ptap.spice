* guard_ring_ptap: ptap ring on vss around one nfet_01v8
.subckt guard_ring_ptap d g s vss
XM d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
