* cin: input capacitance of gilbert_pd at 500 MHz, one figure an input

.include $ROOT/blocks/gilbert_pd/operating_point.spice

* supply and common mode
vsupply vdd 0 {vdd}
vcm cm 0 {vcm_in}

* Two copies of the block, so one AC run measures both ports. Each copy
* drives one port in antiphase and holds the other at the common mode.

* input 1 measured
xport1 in1p in1n hold2p hold2n port1_outp port1_outn port1_ibias vdd 0 gilbert_pd
iport1_ibias vdd port1_ibias {ibias_ua*1e-6}
vin1p in1p cm dc 0 ac 1
vin1n in1n cm dc 0 ac 1 180
vhold2p hold2p 0 {vcm_in}
vhold2n hold2n 0 {vcm_in}
cport1_outp port1_outp 0 50f
cport1_outn port1_outn 0 50f

* input 2 measured
xport2 hold1p hold1n in2p in2n port2_outp port2_outn port2_ibias vdd 0 gilbert_pd
iport2_ibias vdd port2_ibias {ibias_ua*1e-6}
vin2p in2p cm dc 0 ac 1
vin2n in2n cm dc 0 ac 1 180
vhold1p hold1p 0 {vcm_in}
vhold1n hold1n 0 {vcm_in}
cport2_outp port2_outp 0 50f
cport2_outn port2_outn 0 50f

* cin_ff prints in the order in1_p, in1_n, in2_p, in2_n
.control
set num_threads=1
set cin_inputs = ( in1p in1n in2p in2n )
.endc
.include $ROOT/benches/lib/cin.sp

.end
