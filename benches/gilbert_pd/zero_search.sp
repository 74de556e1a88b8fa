* zero_search: lag of input 1 at which the averaged differential output
* rises through zero, for inclusion inside a control block
*
* The including deck sets the lag in degrees as the DC value of vphase,
* saves out_p and out_n, and passes freq, settle_periods, average_periods
* and max_step by .csparam. Results land in the plot that is current at the
* include: zero_found (1 or 0), zero_phase_deg and zero_quiescent (the mean
* of both output averages in the last transient). The plot of the last
* transient is kept for the caller's own measures, named in zero_last_plot,
* and the caller destroys it. A failed search prints its reason and an
* Error line and quits, unless the caller has set zero_record, in which case
* it goes on with zero_found = 0. The file can be included any number of
* times in one run, in a loop as well.
*
* Expansions are written {$name} or ($name), because ngspice drops a word
* that starts with $ after a blank in some included files.

* Targets of let plot.vector must already exist in that plot
set zero_home = {$curplot}
let zero_found = 0
let zero_phase_deg = 0
let zero_quiescent = 0
let zero_out_p = 0
let zero_out_n = 0
let zero_end = 0
let zero_fault = 0
let zero_kept = 0
let zero_step = 0
let zero_next = 0

let zero_phase = vector(5)
let zero_value = vector(5)
let zero_phase[0] = 60
let zero_phase[1] = 90
let zero_phase[2] = 120
let zero_window_low = 30
let zero_window_high = 150
let zero_resolution = 0.001
let zero_rad = pi / 180

* Averaging window
let zero_from = settle_periods / freq
let zero_to = (settle_periods + average_periods) / freq
set zero_start = {$&zero_from}
set zero_stop = {$&zero_to}
set zero_tmax = {$&max_step}

repeat 5
  * one transient at the next phase
  alter vphase dc = zero_phase[zero_step]
  if zero_kept
    destroy {$zero_last_plot}
  end
  let zero_kept = 1
  tran {$zero_tmax} {$zero_stop} 0 {$zero_tmax}
  set zero_last_plot = {$curplot}
  strcmp zero_same {$zero_last_plot} {$zero_home}
  if ($zero_same eq 0 or $sim_status ne 0)
    echo Error: the zero search transient did not run
    quit 1
  end
  meas tran zero_out_p avg v(out_p) from={$zero_start} to={$zero_stop}
  meas tran zero_out_n avg v(out_n) from={$zero_start} to={$zero_stop}
  let {$zero_home}.zero_out_p = zero_out_p
  let {$zero_home}.zero_out_n = zero_out_n
  let {$zero_home}.zero_end = time[length(time) - 1]
  setplot {$zero_home}

  * meas clips a window that runs past the end without a word
  if zero_end lt zero_to * (1 - 1e-5)
    echo Error: the zero search transient ended early
    quit 1
  end
  let zero_value[zero_step] = zero_out_p - zero_out_n
  let zero_quiescent = (zero_out_p + zero_out_n) / 2

  * fit a + b cos + c sin through the three points, and bisect the fit
  * in the half of the bracket where it rises through zero
  if zero_step eq 2
    let zero_low = 0
    let zero_high = 0
    if zero_value[0] lt 0 and zero_value[1] ge 0
      let zero_low = zero_phase[0]
      let zero_high = zero_phase[1]
    else
      if zero_value[1] lt 0 and zero_value[2] ge 0
        let zero_low = zero_phase[1]
        let zero_high = zero_phase[2]
      else
        let zero_fault = 1
        break
      end
    end
    let zero_dc1 = cos(zero_phase[0] * zero_rad) - cos(zero_phase[1] * zero_rad)
    let zero_ds1 = sin(zero_phase[0] * zero_rad) - sin(zero_phase[1] * zero_rad)
    let zero_dc2 = cos(zero_phase[2] * zero_rad) - cos(zero_phase[1] * zero_rad)
    let zero_ds2 = sin(zero_phase[2] * zero_rad) - sin(zero_phase[1] * zero_rad)
    let zero_df1 = zero_value[0] - zero_value[1]
    let zero_df2 = zero_value[2] - zero_value[1]
    let zero_det = zero_dc1 * zero_ds2 - zero_dc2 * zero_ds1
    let zero_b = (zero_df1 * zero_ds2 - zero_df2 * zero_ds1) / zero_det
    let zero_c = (zero_dc1 * zero_df2 - zero_dc2 * zero_df1) / zero_det
    let zero_a = zero_value[1] - zero_b * cos(zero_phase[1] * zero_rad) - zero_c * sin(zero_phase[1] * zero_rad)
    repeat 50
      let zero_mid = (zero_low + zero_high) / 2
      if zero_a + zero_b * cos(zero_mid * zero_rad) + zero_c * sin(zero_mid * zero_rad) lt 0
        let zero_low = zero_mid
      else
        let zero_high = zero_mid
      end
    end
    let zero_next = (zero_low + zero_high) / 2
  end

  * secant steps: the fitted zero against the nearest of the three
  * points, then the last two estimates
  if zero_step ge 3
    let zero_older = zero_step - 1
    if zero_step eq 3
      let zero_older = 0
      if abs(zero_phase[1] - zero_phase[3]) lt abs(zero_phase[zero_older] - zero_phase[3])
        let zero_older = 1
      end
      if abs(zero_phase[2] - zero_phase[3]) lt abs(zero_phase[zero_older] - zero_phase[3])
        let zero_older = 2
      end
    end
    let zero_x = zero_phase[zero_step]
    let zero_y = zero_value[zero_step]
    let zero_x_older = zero_phase[zero_older]
    let zero_y_older = zero_value[zero_older]
    let zero_next = zero_x
    * two estimates closer than the search's resolution have converged,
    * and their outputs may then agree to the last digit
    if zero_y ne 0 and abs(zero_x - zero_x_older) ge zero_resolution
      if abs(zero_y - zero_y_older) le 1e-9 * (abs(zero_y) + abs(zero_y_older))
        let zero_fault = 3
        break
      end
      let zero_next = zero_x - zero_y * (zero_x - zero_x_older) / (zero_y - zero_y_older)
    end
    if zero_next lt zero_window_low or zero_next gt zero_window_high
      let zero_fault = 2
      break
    end
  end

  if zero_step ge 2 and zero_step lt 4
    let zero_phase[zero_step + 1] = zero_next
  end
  let zero_step = zero_step + 1
end

if zero_fault eq 0
  let zero_found = 1
  let zero_phase_deg = zero_next
else
  let zero_phase_deg = zero_next
  let zero_v60 = zero_value[0]
  let zero_v90 = zero_value[1]
  let zero_v120 = zero_value[2]
  let zero_runs = zero_step + 1
  if zero_fault eq 1
    echo zero search: no rising crossing between 60 and 120 deg with {$&zero_v60} {$&zero_v90} {$&zero_v120} V at the three points
  end
  if zero_fault eq 2
    echo zero search: estimate {$&zero_next} deg after {$&zero_runs} transients lies outside 30 to 150 deg
  end
  if zero_fault eq 3
    echo zero search: flat secant at {$&zero_x} deg after {$&zero_runs} transients
  end
  if ($?zero_record)
    echo zero search failed and recorded
  else
    echo Error: the zero search failed
    quit 1
  end
end
