* gilbert_pd stand-in: 10 fF beside an inductor that reads -9 fF at 500 MHz
* on in1_n, so in1_n reads 1 fF; 5 fF on every other input. The 1 uF in
* series keeps the inductor from shorting the bias at DC.
.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n ibias vdd vss
cin1p in1_p vss 5f
cin1n in1_n vss 10f
lshunt in1_n block 11.2579u
cblock block vss 1u
cin2p in2_p vss 5f
cin2n in2_n vss 5f
rbias ibias vss 10k
rloadp vdd out_p 5k
rloadn vdd out_n 5k
.ends
