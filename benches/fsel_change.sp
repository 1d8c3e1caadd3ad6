* fsel_change: FSEL rising mid-ramp and falling mid-ramp at the trimmed code, READY through d_cosim
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ctrl_cosim.spice
.param code=97 t_wake=0.5u t_limit=80u

* FSEL TRIGGER
* Ideal logic of the bench, outside the macro. It reads TRI, CLK and READY at the pins and
* drives FSEL through 1 kOhm with a 1 ns edge. TRI's rising crossings of VDD/2 shift READY
* along a chain of flip-flops: FSEL rises on the second rising crossing after READY, so that
* one whole settled period precedes it, and falls on the falling crossing that follows four
* fast periods. The run stops on the second CLK rise after the fall, with the first whole slow
* period in.
atri [tri clk ready] [trig_up trig_clk trig_ready] trig_sense
.model trig_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
ainv trig_up trig_down trig_inv
.model trig_inv d_inverter

* rising change
aarm trig_ready trig_up null null armed null trig_dff
arise armed trig_up null null fast fast_b trig_dff
* four fast periods, then the falling change
afast1 fast trig_up null null fast1 null trig_dff
afast2 fast1 trig_up null null fast2 null trig_dff
afast3 fast2 trig_up null null fast3 null trig_dff
afast4 fast3 trig_up null null fast4 null trig_dff
afall fast4 trig_down null null slow slow_b trig_dff
aselect [fast slow_b] fsel_d trig_and
* first whole slow period
adone1 slow trig_clk null null done1 null trig_dff
adone2 done1 trig_clk null null done2 null trig_dff
.model trig_dff d_dff
.model trig_and d_and

afsel [fsel_d done2] [fsel_drive done] trig_dac
.model trig_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rfsel_drive fsel_drive fsel 1k

* Truncation error held tight at the edges, as in osc.
.option trtol=1
.csparam t_limit_c = {t_limit}

.control
set num_threads=1
save v(clk) v(tri) v(fsel) v(ready) v(xdut.xramp.vgp) v(done)

* The fixture's static FSEL source is cut, so that the trigger alone drives the pin.
alter rfsel = 1e12

* RUN
* t_limit only bounds a run whose trigger never completes; the bench then fails on the
* missing changes.
stop when v(done) > 0.9
tran 10n $&t_limit_c 0 10n
wrdata change.txt v(clk) v(fsel) v(ready) v(xdut.xramp.vgp) v(tri)
.endc
.end
