* mirror_cascode: pfet_01v8 mirror, 1:1, ORRO under the cascode row KCCK,
* two 2 um / 1 um fingers a unit. The reference input ref drives the mirror
* gates through the cascode C, and the cascodes take their gate from bias.
* The mirror sources are on src, a port of their own. Every end dummy has
* its gate and outer region on vdd: XDM at the mirror row's ends on src,
* XDC at the C island's ends on nr, XDK at the two K islands' ends on no.
.subckt mirror_cascode ref out bias nr no src vdd
XR nr ref src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XO no ref src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XC ref bias nr vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XK out bias no vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XDM vdd vdd src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2
XDC vdd vdd nr vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2
XDK vdd vdd no vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
.ends
