* glitch: whole macro, three periods of the settled ramp, for the slope fits
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u t_stop={27u - 7u*fsel}

* Truncation error held tight, so the step shrinks wherever the ramp bends. At a 5 ns maximum
* step the departure reads within 0.005 mV of a 1 ns-step run at the default tolerance.
.option trtol=1
* 13 us of record holds three periods at 250 kHz, 6 us six half-periods with FSEL high
.tran 0.5n {t_stop} 14u 5n

.control
set num_threads=1
save v(tri)
run
wrdata tri.txt v(tri)
.endc
.end
