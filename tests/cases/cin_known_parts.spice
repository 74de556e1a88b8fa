* 20 fF from inp to ground and 10 fF from inp to inn
.subckt cin_standin inp inn vss
cground inp vss 20f
ccouple inp inn 10f
.ends
