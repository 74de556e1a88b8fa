* wiring_plain, extracted by Magic
.subckt wiring_plain a b c idle
X0 a b c 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25
C1 a b 2e-15
C2 b a 3f
C3 a c 0.25e-15
C4 c 0 1.5E-15
.ends
