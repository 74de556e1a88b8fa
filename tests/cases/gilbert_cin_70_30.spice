* gilbert_pd stand-in: 70 fF on in1_p and in2_n, 30 fF on in1_n and in2_p
.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n ibias vdd vss
cin1p in1_p vss 70f
cin1n in1_n vss 30f
cin2p in2_p vss 30f
cin2n in2_n vss 70f
rbias ibias vss 10k
rloadp vdd out_p 5k
rloadn vdd out_n 5k
.ends
