* gilbert_pd stand-in: 20 fF to vss on in1_n and in2_p, 10 fF across each port
.subckt gilbert_pd in1_p in1_n in2_p in2_n out_p out_n ibias vdd vss
cground1 in1_n vss 20f
ccouple1 in1_p in1_n 10f
cground2 in2_p vss 20f
ccouple2 in2_p in2_n 10f
rbias ibias vss 10k
rloadp vdd out_p 5k
rloadn vdd out_n 5k
.ends
