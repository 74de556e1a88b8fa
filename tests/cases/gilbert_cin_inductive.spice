* gilbert_pd stand-in: 1 uH from in2_p to vss, 5 fF on every other input.
* The 1 uF in series keeps the inductor from shorting the bias at DC.
.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n ibias vdd vss
cin1p in1_p vss 5f
cin1n in1_n vss 5f
lshunt in2_p block 1u
cblock block vss 1u
cin2n in2_n vss 5f
rbias ibias vss 10k
rloadp vdd out_p 5k
rloadn vdd out_n 5k
.ends
