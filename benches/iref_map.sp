iref_map: charge current over a window of trim codes, ramp capacitance and threshold swing, for the trim search
.include $ROOT/benches/reference_dc.spice
.param code_first=0 code_last=255
.dc vcode {code_first} {code_last} 1

.control
set num_threads=1
save i(vtri) v(vh_r) v(vl_r)
run
wrdata iref_map.txt i(vtri)
let swing = v(vh_r)[0] - v(vl_r)[0]
print swing

* CAPACITANCE AT TRI
* The core holds its charge state with TRI on vtri, so the admittance that vtri sees at
* 100 kHz is the ramp capacitor and its wiring.
alter @vtri[acmag] = 1
ac lin 1 100k 100k
let c_tri_pf = abs(imag(i(vtri)))/(2*pi*100e3)*1e12
print c_tri_pf
.endc
.end
