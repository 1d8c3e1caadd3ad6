iref_map: reference current over a window of trim codes, closed loop, for the trim search
.include $ROOT/benches/reference_dc.spice
.param code_first=0 code_last=255
.dc vcode {code_first} {code_last} 1

.control
set num_threads=1
save i(vtri)
run
wrdata iref_map.txt i(vtri)
.endc
.end
