* pair: input offset of each differential-pair cell

.param search_steps=4
.param nfet_drain={0.6*vdd}
.param nfet_gate={0.6*vdd}
.param pfet_drain={0.1*vdd}
.param pfet_gate={0.25*vdd}

* tail_ua comes from the row. signoff puts its .param ahead of the deck,
* and a .param here would override it, so the deck has no default.
.csparam tail_ua={tail_ua}
.csparam search_steps={search_steps}

.options reltol=1e-7 abstol=1e-15 vntol=1e-10

vsupply supply 0 {vdd}

* diff_pair_interdigitated
xdut1 drainp1 drainn1 gatep1 gaten1 tail1 0 diff_pair_interdigitated
vdrainp1 drainp1 0 {nfet_drain}
vdrainn1 drainn1 0 {nfet_drain}
vcm1 cm1 0 {nfet_gate}
vgatep1 gatep1 cm1 dc 0
vgaten1 gaten1 cm1 dc 0
itail1 tail1 0 {tail_ua*1e-6}
.csparam sense1=1

* diff_pair_single_finger
xdut2 drainp2 drainn2 gatep2 gaten2 tail2 0 diff_pair_single_finger
vdrainp2 drainp2 0 {nfet_drain}
vdrainn2 drainn2 0 {nfet_drain}
vcm2 cm2 0 {nfet_gate}
vgatep2 gatep2 cm2 dc 0
vgaten2 gaten2 cm2 dc 0
itail2 tail2 0 {tail_ua*1e-6}
.csparam sense2=1

* diff_pair_centroid, pfet: the tail current flows in from the supply and
* out of the drains
xdut3 drainp3 drainn3 gatep3 gaten3 tail3 supply diff_pair_centroid
vdrainp3 drainp3 0 {pfet_drain}
vdrainn3 drainn3 0 {pfet_drain}
vcm3 cm3 0 {pfet_gate}
vgatep3 gatep3 cm3 dc 0
vgaten3 gaten3 cm3 dc 0
itail3 supply tail3 {tail_ua*1e-6}
.csparam sense3=-1

* diff_pair_minimum
xdut4 drainp4 drainn4 gatep4 gaten4 tail4 0 diff_pair_minimum
vdrainp4 drainp4 0 {nfet_drain}
vdrainn4 drainn4 0 {nfet_drain}
vcm4 cm4 0 {nfet_gate}
vgatep4 gatep4 cm4 dc 0
vgaten4 gaten4 cm4 dc 0
itail4 tail4 0 {tail_ua*1e-6}
.csparam sense4=1

* diff_pair_long
xdut5 drainp5 drainn5 gatep5 gaten5 tail5 0 diff_pair_long
vdrainp5 drainp5 0 {nfet_drain}
vdrainn5 drainn5 0 {nfet_drain}
vcm5 cm5 0 {nfet_gate}
vgatep5 gatep5 cm5 dc 0
vgaten5 gaten5 cm5 dc 0
itail5 tail5 0 {tail_ua*1e-6}
.csparam sense5=1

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

* DUT numbers, one per instance block above. sense is 1 where the tail
* current flows into the drains (nfet) and -1 where it flows out (pfet).
foreach dut 1 2 3 4 5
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

.end
