* glitch: whole macro, three periods of the settled ramp, for the slope fits
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u

* Truncation error held tight, so the step shrinks wherever the ramp bends. At a 5 ns maximum
* step the departure reads within 0.005 mV of a 1 ns-step run at the default tolerance.
.option trtol=1

.control
set num_threads=1
save v(tri)
tran 0.5n 27u 14u 5n
wrdata tri.txt v(tri)
.endc
.end
