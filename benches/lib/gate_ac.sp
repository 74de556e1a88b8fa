* gate_ac: one AC point at 500 MHz with every node voltage written to
* gate_ac.raw in the run folder, for benches/lib/gate_delay.tcl
*
* The including deck drives its inputs in antiphase as for cin. Included
* files lose a word that starts with $ after a blank, so every expansion
* here is written {$name}.

.control
setplot new
set gate_plot = {$curplot}
ac lin 1 500e6 500e6
set gate_run = {$curplot}
strcmp gate_same {$gate_run} {$gate_plot}
if ($gate_same eq 0 or $sim_status ne 0)
  echo Error: the gate delay AC analysis did not run
  quit 1
end
set filetype = ascii
write gate_ac.raw
unset filetype
destroy {$gate_run}
setplot {$gate_plot}
.endc
