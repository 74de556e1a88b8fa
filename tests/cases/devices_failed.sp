* device table: a run that ngspice refuses
x1 a 0 no_such_subcircuit
r1 a 0 1k
.control
op
.endc
.end
