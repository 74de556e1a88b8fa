* diff_pair_centroid: pfet_01v8 pair, AB over BA, two 2 um / 0.5 um fingers a unit
* XD is the end dummy at each end of both rows: it shares the tail region,
* and its gate and outer region sit on vdd.
.subckt diff_pair_centroid outp outn inp inn tail vdd
XA outp inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4
XB outn inn tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4
XD vdd vdd tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4
.ends
