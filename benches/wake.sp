* wake: PD released at 5 us; every clock period from 15 us on against the last one, and READY
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ctrl_cosim.spice
.param code=97 t_wake=5u

* Truncation error held tight at the edges, as in osc. The period settles within 0.01% one
* period after the first edge, so 40 us leaves six judged periods and a settled last one.
.option trtol=1

.control
set num_threads=1
save v(clk) v(ready)
tran 20n 40u 0 20n
wrdata clk.txt v(clk)
wrdata ready.txt v(ready)
.endc
.end
