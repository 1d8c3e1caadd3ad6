* pd: macro held in power-down; supply current and the held output levels
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=1

.control
set num_threads=1
save v(tri) v(clk) v(clkb) v(vdd) i(vsup)
tran 10n 10u 0 50n
meas tran isup avg i(vsup) from=6u to=10u
meas tran tri_end find v(tri) at=10u
meas tran clk_end find v(clk) at=10u
meas tran clkb_end find v(clkb) at=10u
let ipd_na = -1e9*isup
let tri_mv = 1e3*tri_end
let clk_low_mv = 1e3*clk_end
let clkb_high_mv = 1e3*(v(vdd)[0] - clkb_end)
print ipd_na tri_mv clk_low_mv clkb_high_mv
.endc
.end
