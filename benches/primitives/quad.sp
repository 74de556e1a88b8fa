* quad: input offset of each pair, input capacitance of each input and gate
* delay of each input of each cross-quad cell

.param search_steps=4
.param nfet_drain={0.6*vdd}
.param nfet_gate={0.6*vdd}
* the detector's operating point for cin: inputs at the block's common mode,
* drains at the level the loads leave them
.param cin_gate=1.3
.param cin_drain=1.5

* tail_ua comes from the row. signoff puts its .param ahead of the deck,
* and a .param here would override it, so the deck has no default.
.csparam tail_ua={tail_ua}
.csparam search_steps={search_steps}

.options reltol=1e-7 abstol=1e-15 vntol=1e-10

* Each pair is measured in its own copy of the cell, while the other pair
* carries its tail and has its drains held, so the cell runs as it does in use.

* cross_quad, pair a (A on inp against B on inn)
xdut1 drainp1 drainn1 othern1 otherp1 gatep1 gaten1 tail1 othertail1 0 cross_quad
vdrainp1 drainp1 0 {nfet_drain}
vdrainn1 drainn1 0 {nfet_drain}
votherp1 otherp1 0 {nfet_drain}
vothern1 othern1 0 {nfet_drain}
vcm1 cm1 0 {nfet_gate}
vgatep1 gatep1 cm1 dc 0
vgaten1 gaten1 cm1 dc 0
itail1 tail1 0 {tail_ua*1e-6}
iothertail1 othertail1 0 {tail_ua*1e-6}
.csparam sense1=1

* cross_quad, pair b (D on inp against C on inn)
xdut2 otherp2 othern2 drainn2 drainp2 gatep2 gaten2 othertail2 tail2 0 cross_quad
vdrainp2 drainp2 0 {nfet_drain}
vdrainn2 drainn2 0 {nfet_drain}
votherp2 otherp2 0 {nfet_drain}
vothern2 othern2 0 {nfet_drain}
vcm2 cm2 0 {nfet_gate}
vgatep2 gatep2 cm2 dc 0
vgaten2 gaten2 cm2 dc 0
itail2 tail2 0 {tail_ua*1e-6}
iothertail2 othertail2 0 {tail_ua*1e-6}
.csparam sense2=1

* cross_quad, input capacitance: inp and inn in antiphase, each pair's
* source on its tail sink
xdut3 cdrain cdrain cdrain cdrain cinp cinn ctaila ctailb 0 cross_quad
vcdrain cdrain 0 {cin_drain}
vccm ccm 0 {cin_gate}
vcinp cinp ccm dc 0 ac 1
vcinn cinn ccm dc 0 ac 1 180
ictaila ctaila 0 {tail_ua*1e-6}
ictailb ctailb 0 {tail_ua*1e-6}

.control
set num_threads=1

* Every op makes a new current plot that hides the search's vectors, so
* results are copied into a scratch plot and each op plot is destroyed. A
* failed op still leaves a plot behind, so sim_status is checked as well.
setplot new
set search = $curplot
let tail = tail_ua * 1e-6
let probe = 1e-4
let span_floor = 1e-8
let resolution = 1e-7
let loops = search_steps + 2

* DUT numbers, one per instance block above, pair a first. sense is 1
* because the tail current of an nfet pair flows into the drains.
foreach dut 1 2
  let x = 0
  let f = 0
  let total = 0
  let x_prev = 0
  let f_prev = 0
  let slope = 0
  let step = 0

  repeat $&loops
    alter vgatep$dut dc = x / 2
    alter vgaten$dut dc = -x / 2
    let total = 0
    op
    set run = $curplot
    strcmp same $run $search
    if $same eq 0 or $sim_status ne 0
      echo Error: pair $dut has no operating point
      quit 1
    end
    let {$search}.f = i(vdrainn$dut) - i(vdrainp$dut)
    let {$search}.total = -(i(vdrainp$dut) + i(vdrainn$dut)) * sense$dut
    destroy $run
    setplot $search

    * Tail current that misses both drain sources means a broken DUT.
    if abs(total / tail - 1) gt 1e-3
      echo Error: pair $dut carries $&total A of a $&tail A tail
      quit 1
    end

    if step gt 0
      if abs(x - x_prev) gt span_floor
        let slope = (f - f_prev) / (x - x_prev)
      end
    end
    if step eq 1
      if abs(slope) lt 0.1 * tail
        echo Error: pair $dut shows no gain at slope $&slope A/V
        quit 1
      end
    end

    if step lt loops - 1
      let x_prev = x
      let f_prev = f
      if step eq 0
        let x = probe
      else
        let x = x - f / slope
      end
    end
    let step = step + 1
  end

  if abs(f / slope) gt resolution
    echo Error: pair $dut search left $&f A after $&search_steps steps
    quit 1
  end
  let offset_uv = abs(x) * 1e6
  print offset_uv
end
.endc

.control
set cin_inputs = ( cinp cinn )
.endc
.include $ROOT/benches/lib/cin.sp
.include $ROOT/benches/lib/gate_ac.sp

.end
