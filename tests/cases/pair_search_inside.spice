* stand-in for diff_pair_interdigitated, ideal sources whose drain-current
* difference is a known quadratic of the input, so that the bench's search
* ends about 0.91 times its 0.1 uV resolution from the root
.subckt diff_pair_interdigitated outp outn inp inn tail vss
.param gain=300e-6 bend=0.01845 root=3e-3

* outp carries half the tail plus half of gain*(x - root) + bend*(x - root)^2,
* where x = v(inp) - v(inn), and outn carries the rest
Bp outp tail I = {tail_ua*1e-6/2} + 0.5*(
+ {gain}*(v(inp,inn) - {root}) + {bend}*(v(inp,inn) - {root})*(v(inp,inn) - {root}))
Vn outn tail 0
.ends
