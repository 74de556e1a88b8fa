* phase search method: the differential output is a known function of the lag
.param freq=500e6
.param settle_periods=10
.param average_periods=5
.param max_step=10e-12
.csparam freq={freq}
.csparam settle_periods={settle_periods}
.csparam average_periods={average_periods}
.csparam max_step={max_step}

vphase phase 0 dc 90
bout out_p 0 v = pwl(v(phase), @POINTS@)
rout out_p 0 1e3
vout out_n 0 dc 0

.control
save out_p out_n
setplot new
.include $ROOT/benches/gilbert_pd/zero_search.sp
destroy $zero_last_plot
print zero_phase_deg
.endc

.end
