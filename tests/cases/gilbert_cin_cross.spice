* gilbert_pd stand-in: 10 fF from in1_p to in2_n, 20 fF from in1_n to in2_p
* and 5 fF from each input to vss
.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n ibias vdd vss
ccrossp in1_p in2_n 10f
ccrossn in1_n in2_p 20f
cin1p in1_p vss 5f
cin1n in1_n vss 5f
cin2p in2_p vss 5f
cin2n in2_n vss 5f
rbias ibias vss 10k
rloadp vdd out_p 5k
rloadn vdd out_n 5k
.ends
