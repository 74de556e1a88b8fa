* gilbert_pd stand-in: in2_n left open, 5 fF on every other input
.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n ibias vdd vss
cin1p in1_p vss 5f
cin1n in1_n vss 5f
cin2p in2_p vss 5f
rbias ibias vss 10k
rloadp vdd out_p 5k
rloadn vdd out_n 5k
.ends
