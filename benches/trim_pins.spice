* Static pins TRIM[7:0] and FSEL through 1 kOhm, from the deck's code and fsel parameters
vt0 t0_s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5_s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt6 t6_s 0 {vdd*(floor(code/64)-2*floor(code/128))}
vt7 t7_s 0 {vdd*(floor(code/128)-2*floor(code/256))}
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k
rt4 t4_s t4 1k
rt5 t5_s t5 1k
rt6 t6_s t6 1k
rt7 t7_s t7 1k
* Carrier select FSEL, static through 1 kOhm, from the deck's fsel parameter (0 or 1)
.param fsel=0
vfsel fsel_s 0 {vdd*fsel}
rfsel fsel_s fsel 1k
