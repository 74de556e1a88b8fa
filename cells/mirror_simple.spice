* mirror_simple: nfet_01v8 mirror, 1:2, OROORO, two 2 um / 1 um fingers a unit
* The sources are on src, a port of their own, so that an end dummy runs
* from src to vss with its gate on vss (XD) and its two regions stay apart
* in the extraction.
.subckt mirror_simple ref out src vss
XR ref ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XO out ref src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
XD vss vss src vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
.ends
