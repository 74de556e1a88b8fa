* phase_multiplier: gilbert_pd stand-in, an ideal multiplier whose input 2
* passes an RC of 9 deg at 500 MHz, so its zero lies at 99 deg
.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n ibias vdd vss
.param gain=2e-3
.param quiescent=100e-6
.param offset=0
.param load=4e3
.param draw=30e-6
.param delay_ohm=1e3
.param delay_tc=0
.param lag1_deg=0
.param lag2_deg=9

* Input lags, tan(lag) = w R C
.param rad=3.141592653589793/180
bdiff1 diff1 vss v = v(in1_p) - v(in1_n)
bdiff2 diff2 vss v = v(in2_p) - v(in2_n)
rdelay1 diff1 late1 {delay_ohm} tc1={delay_tc}
rdelay2 diff2 late2 {delay_ohm} tc1={delay_tc}
cdelay1 late1 vss {tan(lag1_deg*rad)/(360*rad*500e6*delay_ohm)}
cdelay2 late2 vss {tan(lag2_deg*rad)/(360*rad*500e6*delay_ohm)}

* Output current gain * v1 * v2, drawn through the loads
rloadp vdd out_p {load}
rloadn vdd out_n {load}
bsinkp out_p vss i = {quiescent + offset/2} + {gain/2} * v(late1) * v(late2)
bsinkn out_n vss i = {quiescent - offset/2} - {gain/2} * v(late1) * v(late2)

* Reference current to vss, and a known draw of its own
rbias ibias vss 10e3
idraw vdd vss {draw}
.ends
