* glitch: whole macro, three periods of the settled ramp at a fine step, for the slope fits
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u

.control
set num_threads=1
save v(tri)
tran 0.5n 27u 14u 1n
wrdata tri.txt v(tri)
.endc
.end
