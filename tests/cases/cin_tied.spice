* inp and inn tied by a voltage source, which leaves no operating point
.subckt cin_standin inp inn vss
vtie inp inn 0
.ends
