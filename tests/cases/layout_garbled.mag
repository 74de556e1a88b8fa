magic
tech sky130A
magscale 1 2
<< nmos >>
rect 58 0 158
<< end >>
