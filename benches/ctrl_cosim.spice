* COMPILED LOGIC
* Icarus loads the file named by nr_ctrl_vvp, by default nr_ctrl_cosim.vvp in ngspice's working
* folder, where nonaramp.cosim.build writes it. A deck that keeps the file elsewhere sets
* nr_ctrl_vvp again after this include, since the last .param wins. ngspice lowers the case of
* the path, and a run whose file is missing hangs, so the path must be in lower case and the
* file built before the run.
.param nr_ctrl_vvp="nr_ctrl_cosim.vvp"
.model nr_ctrl_logic d_cosim simulation="ivlng" sim_args=[{nr_ctrl_vvp}]

* INPUT BRIDGES
actrl_in [clk pd resetb] [ctrl_clk ctrl_pd ctrl_resetb] nr_ctrl_adc
.model nr_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* LOGIC
* The first node of the list drives the top bit of the vector, in[2] (CLK).
actrl [ctrl_clk ctrl_pd ctrl_resetb] [ctrl_ready] nr_ctrl_logic

* OUTPUT BRIDGE
* An unknown READY sits at mid-rail. One that is unknown from the start reads 0 until its first
* change, because the shim passes on changes only, so the Icarus reset test must guard it.
actrl_out [ctrl_ready] [ready] nr_ctrl_dac
.model nr_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
