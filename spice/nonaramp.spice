* Nonaramp top level: current-mode relaxation oscillator, 250 kHz triangle and clock
.include nr_ramp.spice
.subckt nonaramp VDD VSS PD FSEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRI CLK CLKB RESETB

xramp VDD VSS PD FSEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRI S R SWP_G SWPD_G SWN_G
+ SWND_G VH VM_R nr_ramp

xlatch VDD VSS PD S R SWP_G SWPD_G SWN_G SWND_G CLK CLKB nr_latch

* RESET OF nr_ctrl
* nr_valid holds the reset until VH is above mid-supply, because while the biases come up the
* thresholds pass through each other and the comparators run at about 18 MHz.
xpor VDD VSS PD PORB nr_por
xvalid VDD VSS PD VH VM_R PORB RESETB nr_valid

* WIRE ESTIMATE
cw_s S VSS 5f
cw_r R VSS 5f
cw_swp SWP_G VSS 5f
cw_swpd SWPD_G VSS 5f
cw_swn SWN_G VSS 5f
cw_swnd SWND_G VSS 5f
cw_vh VH VSS 10f
cw_vm_r VM_R VSS 10f
cw_porb PORB VSS 5f
* RESETB: the route to nr_ctrl and one standard-cell input
cw_resetb RESETB VSS 5f
.ends nonaramp
