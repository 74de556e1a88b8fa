* 70 fF on inp and 30 fF on inn, both to ground
.subckt cin_standin inp inn vss
cinp inp vss 70f
cinn inn vss 30f
.ends
