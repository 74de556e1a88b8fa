* wiring_bad_value, a capacitor value cut short
.subckt wiring_bad_value a b
C1 a b 2e-15
C2 b a 3.1e-
.ends
