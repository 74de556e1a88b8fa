* wiring_no_value, a capacitor that lost its value
.subckt wiring_no_value a b
C1 a b 2e-15
C2 b a
.ends
