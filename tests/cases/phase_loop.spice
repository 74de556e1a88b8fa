* phase loop: the zero search three times in one run, at three temperatures,
* recording a failed search and going on
.control
save out_p out_n
set zero_record
setplot new
foreach temperature 27 200 -10
  option temp = $temperature
  .include $ROOT/benches/gilbert_pd/zero_search.sp
  destroy $zero_last_plot
  print zero_found
  print zero_phase_deg
end
.endc
