* resistor: ratio error of each resistor-array cell


* test_ua comes from the row. signoff puts its .param ahead of the deck,
* and a .param here would override it, so the deck has no default.
.csparam test_ua={test_ua}

.options reltol=1e-7 abstol=1e-15 vntol=1e-10

* resistor_array, 1:1. The test current flows into a0 and b0, and the low
* ends return through 0 V sources that read it back.
xdut1 higha1 lowa1 highb1 lowb1 0 resistor_array
ia1 0 higha1 {test_ua*1e-6}
va1 lowa1 0 0
ib1 0 highb1 {test_ua*1e-6}
vb1 lowb1 0 0
.csparam ratio1=1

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
  echo Error: the resistors have no operating point
  quit 1
end

let test = test_ua * 1e-6

* DUT numbers, one per instance block above
foreach dut 1
  * Current that misses a 0 V source has leaked out of the cell.
  let current_a = i(va$dut)
  let current_b = i(vb$dut)
  if not (abs(current_a / test - 1) le 1e-3)
    echo Error: resistor A of cell $dut carries $&current_a A of $&test A
    quit 1
  end
  if not (abs(current_b / test - 1) le 1e-3)
    echo Error: resistor B of cell $dut carries $&current_b A of $&test A
    quit 1
  end

  let resistance_a = v(higha$dut, lowa$dut) / current_a
  let resistance_b = v(highb$dut, lowb$dut) / current_b
  if not (resistance_a gt 0 and resistance_b gt 0)
    echo Error: cell $dut reads $&resistance_a and $&resistance_b Ohm
    quit 1
  end

  let ratio_error_pct = abs(resistance_a / resistance_b / ratio$dut - 1) * 100
  print ratio_error_pct
end
.endc

.end
