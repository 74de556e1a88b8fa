* guard_ring_ntap: ntap ring on vdd around one pfet_01v8 in its n-well
.subckt guard_ring_ntap d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
