* wake: PD released at 5 us; every clock period from 15 us on against the last one, and READY
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ctrl_cosim.spice
.param code=97 t_wake=5u t_stop={40u - 10u*fsel}

* Truncation error held tight at the edges, as in osc. The period settles within 0.01% one
* period after the first edge, so 40 us leaves six judged periods and a settled last one, and
* 30 us leaves seven with FSEL high.
.option trtol=1
.tran 10n {t_stop} 0 10n

.control
set num_threads=1
save v(clk) v(ready)
run
wrdata clk.txt v(clk)
wrdata ready.txt v(ready)
.endc
.end
