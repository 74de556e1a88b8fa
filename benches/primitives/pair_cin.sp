* pair_cin: input capacitance of the differential-pair cells

* Levels of the pair bench. No row measures this bench, so it sets its own
* tail current.
.param tail_ua=40
.param nfet_drain={0.6*vdd}
.param nfet_gate={0.6*vdd}
.param pfet_drain={0.1*vdd}
.param pfet_gate={0.25*vdd}

vsupply supply 0 {vdd}

* diff_pair_interdigitated
xdut1 drainp1 drainp1 gatep1 gaten1 tail1 0 diff_pair_interdigitated
vdrain1 drainp1 0 {nfet_drain}
vcm1 cm1 0 {nfet_gate}
vgatep1 gatep1 cm1 dc 0 ac 1
vgaten1 gaten1 cm1 dc 0 ac 1 180
itail1 tail1 0 {tail_ua*1e-6}

* diff_pair_single_finger
xdut2 drainp2 drainp2 gatep2 gaten2 tail2 0 diff_pair_single_finger
vdrain2 drainp2 0 {nfet_drain}
vcm2 cm2 0 {nfet_gate}
vgatep2 gatep2 cm2 dc 0 ac 1
vgaten2 gaten2 cm2 dc 0 ac 1 180
itail2 tail2 0 {tail_ua*1e-6}

* diff_pair_centroid, pfet: the tail flows in from the supply
xdut3 drainp3 drainp3 gatep3 gaten3 tail3 supply diff_pair_centroid
vdrain3 drainp3 0 {pfet_drain}
vcm3 cm3 0 {pfet_gate}
vgatep3 gatep3 cm3 dc 0 ac 1
vgaten3 gaten3 cm3 dc 0 ac 1 180
itail3 supply tail3 {tail_ua*1e-6}

* diff_pair_minimum
xdut4 drainp4 drainp4 gatep4 gaten4 tail4 0 diff_pair_minimum
vdrain4 drainp4 0 {nfet_drain}
vcm4 cm4 0 {nfet_gate}
vgatep4 gatep4 cm4 dc 0 ac 1
vgaten4 gaten4 cm4 dc 0 ac 1 180
itail4 tail4 0 {tail_ua*1e-6}

* diff_pair_long is left out: its 1.6 pF of gate sits behind the gate
* wiring's resistance, and at 500 MHz its extracted input is no longer a
* capacitance (one input reads below zero).

.control
set num_threads=1
set cin_inputs = ( gatep1 gaten1 gatep2 gaten2 gatep3 gaten3 gatep4 gaten4 )
.endc
.include $ROOT/benches/lib/cin.sp

.end
