* gilbert_pd stand-in: 800 Ohm in series with 30 fF to vss on each input 2,
* 5 fF on each input 1
.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n ibias vdd vss
cin1p in1_p vss 5f
cin1n in1_n vss 5f
rgatep in2_p gatep 800
cgatep gatep vss 30f
rgaten in2_n gaten 800
cgaten gaten vss 30f
rbias ibias vss 10k
rloadp vdd out_p 5k
rloadn vdd out_n 5k
.ends
