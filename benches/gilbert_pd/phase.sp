* phase: zero-output phase, detector gain and supply current of gilbert_pd

.include $ROOT/blocks/gilbert_pd/operating_point.spice

* Drive levels at the line input (input 2) and output (input 1)
.param freq=500e6
.param input1_amplitude=0.181
.param input2_amplitude=0.3

* Transient counts, chosen by a run at twice each
.param settle_periods=10
.param average_periods=5
.param max_step=10e-12

* Gain runs
.param gain_step_deg=5
.param hold_open=1e12
.param hold_closed=1

.csparam freq={freq}
.csparam settle_periods={settle_periods}
.csparam average_periods={average_periods}
.csparam max_step={max_step}
.csparam gain_step_deg={gain_step_deg}
.csparam hold_closed={hold_closed}

vsupply vdd 0 dc {vdd}
iref vdd ibias dc {ibias_ua*1e-6}
xdut in1_p in1_n in2_p in2_n out_p out_n ibias vdd 0 gilbert_pd

* Input 2
vin2p in2_p 0 dc {vcm_in} sin({vcm_in} {input2_amplitude/2} {freq})
vin2n in2_n 0 dc {vcm_in} sin({vcm_in} {-input2_amplitude/2} {freq})

* Input 1, lagging input 2 by the DC value of vphase in degrees
vphase phase 0 dc 90
bin1p in1_p 0 v = {vcm_in} + {input1_amplitude/2} * sin(2 * pi * {freq} * time - v(phase) * pi / 180)
bin1n in1_n 0 v = {vcm_in} - {input1_amplitude/2} * sin(2 * pi * {freq} * time - v(phase) * pi / 180)

* Next stage
cloadp out_p 0 50f
cloadn out_n 0 50f

* Output hold for the gain. ngspice cannot connect a source between runs,
* so each hold source sits behind a resistor that is open during the search
* and altered to hold_closed for the two gain runs. At 1 Ohm an output
* moves by well under a millivolt.
rholdp out_p holdp {hold_open}
rholdn out_n holdn {hold_open}
vholdp holdp 0 dc {vcm_in}
vholdn holdn 0 dc {vcm_in}

.control
save out_p out_n vsupply#branch vholdp#branch vholdn#branch
setplot new
set phase_plot = {$curplot}
let idd_ua = 0
let phase_supply = 0
let phase_end = 0
let phase_sink_p = 0
let phase_sink_n = 0

.include $ROOT/benches/gilbert_pd/zero_search.sp

* Supply current over the last search transient's window, reference included
setplot {$zero_last_plot}
meas tran phase_supply avg i(vsupply) from={$zero_start} to={$zero_stop}
let {$phase_plot}.phase_supply = phase_supply
setplot {$phase_plot}
destroy {$zero_last_plot}
let idd_ua = -phase_supply * 1e6

* Gain: both outputs held at the quiescent level, the zero +/- gain_step_deg
alter rholdp = hold_closed
alter rholdn = hold_closed
alter vholdp dc = zero_quiescent
alter vholdn dc = zero_quiescent
let phase_sink = vector(2)
let phase_side = 0
repeat 2
  alter vphase dc = zero_phase_deg + (2 * phase_side - 1) * gain_step_deg
  tran {$zero_tmax} {$zero_stop} 0 {$zero_tmax}
  set phase_run = {$curplot}
  strcmp phase_same {$phase_run} {$phase_plot}
  if ($phase_same eq 0 or $sim_status ne 0)
    echo Error: the gain transient did not run
    quit 1
  end
  meas tran phase_sink_p avg i(vholdp) from={$zero_start} to={$zero_stop}
  meas tran phase_sink_n avg i(vholdn) from={$zero_start} to={$zero_stop}
  let {$phase_plot}.phase_sink_p = phase_sink_p
  let {$phase_plot}.phase_sink_n = phase_sink_n
  let {$phase_plot}.phase_end = time[length(time) - 1]
  setplot {$phase_plot}
  destroy {$phase_run}
  if phase_end lt zero_to * (1 - 1e-5)
    echo Error: the gain transient ended early
    quit 1
  end
  let phase_sink[phase_side] = phase_sink_p - phase_sink_n
  let phase_side = phase_side + 1
end

* Current that out_p pushes into its hold minus out_n's, which rises with
* the lag when the differential output voltage does
let gain_ua_per_rad = (phase_sink[1] - phase_sink[0]) / (2 * gain_step_deg * pi / 180) * 1e6

print zero_phase_deg
print gain_ua_per_rad
print idd_ua
.endc

.end
