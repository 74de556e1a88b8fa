* 30 fF on inp and 70 fF on inn, both to ground
.subckt cin_standin inp inn vss
cinp inp vss 30f
cinn inn vss 70f
.ends
