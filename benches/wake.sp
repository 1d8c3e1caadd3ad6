* wake: PD released at 5 us; every clock period from 15 us on against the last one
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=5u

.control
set num_threads=1
save v(clk)
tran 2n 80u 0 2n
wrdata clk.txt v(clk)
.endc
.end
