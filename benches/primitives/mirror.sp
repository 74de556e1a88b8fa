* mirror: ratio error of each current-mirror cell

.param cascode_drop=0.45

* reference_ua comes from the row. signoff puts its .param ahead of the deck,
* and a .param here would override it, so the deck has no default.
.csparam reference_ua={reference_ua}

.options reltol=1e-7 abstol=1e-15 vntol=1e-10

vsupply supply 0 {vdd}

* mirror_simple, 1:2. The reference current flows into the diode, and the
* output is held at the diode's voltage.
xdut1 ref1 out1 0 0 mirror_simple
iref1 supply ref1 {reference_ua*1e-6}
ehold1 hold1 0 ref1 0 1
vout1 hold1 out1 0
.csparam ratio1=2

* mirror_cascode, 1:1. The reference current is drawn out of the cascode's
* input. The cascode bias follows that input down by cascode_drop, which
* leaves about 0.37 V across the mirror devices at every corner.
xdut2 ref2 out2 bias2 nr2 no2 supply supply mirror_cascode
iref2 ref2 0 {reference_ua*1e-6}
ebias2 bias2 drop2 ref2 0 1
vdrop2 drop2 0 {-cascode_drop}
ehold2 hold2 0 ref2 0 1
vout2 out2 hold2 0
.csparam ratio2=1

.control
set num_threads=1

* strcmp sets same to 0 when op made no plot. A failed op still leaves a
* plot of empty vectors behind, so sim_status is checked as well.
setplot new
set before = $curplot
op
set run = $curplot
strcmp same $run $before
if $same eq 0 or $sim_status ne 0
  echo Error: the mirrors have no operating point
  quit 1
end

* DUT numbers, one per instance block above. i(voutN) is the output
* current in the direction the mirror drives it.
foreach dut 1 2
  let expected = reference_ua * 1e-6 * ratio$dut
  let ratio_error_pct = abs(i(vout$dut) / expected - 1) * 100
  print ratio_error_pct
end
.endc

.end
