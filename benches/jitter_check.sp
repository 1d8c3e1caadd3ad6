* jitter_check: whole macro at the trimmed code with a seeded random current on TRI, 40 periods
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u

* RAMP CURRENT NOISE
* The run sets sigma_a (A) and noise_step (s): a new Gaussian value every step, so the source's
* density is 2 sigma^2 step below 1/(2 step). One source on TRI disturbs both phases alike.
inoise 0 tri dc 0 trrandom(2 {noise_step} 0 {sigma_a} 0)

.option trtol=1

.control
set num_threads=1
save v(clk)
tran 10n 170u 0 10n
wrdata clk.txt v(clk)
.endc
.end
