* cin method on a stand-in of known parts
vcm cm 0 dc 0.9
vinp inp cm dc 0 ac 1
vinn inn cm dc 0 ac 1 180
xdut inp inn 0 cin_standin

.control
set num_threads=1
set cin_inputs = ( inp inn )
.endc
.include $ROOT/benches/lib/cin.sp

.end
