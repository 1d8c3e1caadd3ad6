* Reference loop at DC, code swept as the voltage of vcode, ramp frozen in the charge state
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLS
vpd pd_drive 0 0
rpd pd_drive pd 1k
* The code is swept as a voltage, and each bit is decoded from it.
vcode code 0 0
bt0 t0_drive 0 v={vdd*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))}
bt1 t1_drive 0 v={vdd*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))}
bt2 t2_drive 0 v={vdd*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))}
bt3 t3_drive 0 v={vdd*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))}
bt4 t4_drive 0 v={vdd*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))}
bt5 t5_drive 0 v={vdd*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))}
bt6 t6_drive 0 v={vdd*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))}
bt7 t7_drive 0 v={vdd*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))}
rt0 t0_drive trim0 1k
rt1 t1_drive trim1 1k
rt2 t2_drive trim2 1k
rt3 t3_drive trim3 1k
rt4 t4_drive trim4 1k
rt5 t5_drive trim5 1k
rt6 t6_drive trim6 1k
rt7 t7_drive trim7 1k
.param fsel=0
vfsel fsel_drive 0 {vdd*fsel}
rfsel fsel_drive fsel 1k

* BLOCKS UNDER TEST
xladder vdd vss pd fsel vh_r vm_r vl_r nr_ladder
xr5 vdd vss pd node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nr_r5
xota vdd vss pd node vm_r vgp nr_ota

* CORE AND BIAS, RAMP FROZEN IN THE CHARGE STATE
xbias vdd vss pd vgp vcp vcn ib_foln ib_folp ib_folmid ib_cmpn ib_cmpp nr_bias
xcore vdd vss pd fsel vgp vcp vcn node swp swpd swn swnd vmid tri nr_core
vswp swp 0 0
vswpd swpd 0 {vdd}
vswn swn 0 0
vswnd swnd 0 {vdd}
vtri tri 0 {vdd/2}
vmid vmid 0 {vdd/2}
xdn1 ib_foln ib_foln vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdn2 ib_cmpn ib_cmpn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdn3 ib_folmid ib_folmid vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdp1 ib_folp ib_folp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1
xdp2 ib_cmpp ib_cmpp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1
