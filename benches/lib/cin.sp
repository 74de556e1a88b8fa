* cin: input capacitance at 500 MHz, included by the benches that print cin_ff
*
* The including deck biases its instances, lists the inputs to measure in
* order in cin_inputs and drives input N from a source vN whose positive
* node is N and whose negative node is AC ground. The inputs of one port
* are driven in antiphase (ac 1 and ac 1 180), as the line drives them, so
* the capacitance between them counts twice. Each input reads the
* imaginary part of its own admittance, -i(vN) / v(N), over 2 pi f.
*
* Included files lose a word that starts with $ after a blank, so every
* expansion here is written {$name}.

.control
set cin_freq = 500e6
setplot new
set cin_plot = {$curplot}
ac lin 1 {$cin_freq} {$cin_freq}
set cin_run = {$curplot}
strcmp cin_same {$cin_run} {$cin_plot}
if ($cin_same eq 0 or $sim_status ne 0)
  echo Error: the cin AC analysis did not run
  quit 1
end
foreach cin_input {$cin_inputs}
  let cin_v = v({$cin_input})
  if abs(cin_v) lt 1e-3
    echo Error: input {$cin_input} carries no AC drive
    quit 1
  end
  let cin_ff = imag(-i(v{$cin_input}) / cin_v) / (2 * pi * {$cin_freq}) * 1e15
  if cin_ff le 0
    echo Error: input {$cin_input} reads {$&cin_ff} fF and not a positive capacitance
    quit 1
  end
  print cin_ff
end
destroy {$cin_run}
setplot {$cin_plot}
.endc
