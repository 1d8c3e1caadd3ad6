# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic runs at the corner named.

## Reference current loop

- **Trim code decode in benches.** `vdd*floor(code/2^n)%2` parsed wrongly in ngspice and gave
  1.975 uA in place of 2.28 uA. Each bit is now decoded as `floor(c/2^n) - 2*floor(c/2^(n+1))`.
- **Operating point lost after .ac.** Figures taken from the op plot vanished once the AC plot
  was current. They are copied to variables before the AC run.
- **OTA phase margin 49 degrees.** The second stage (43 uS into 6 pF) and a right-half-plane
  Miller zero. A 65 kOhm resistor in series with Cc moves the zero into the left half-plane.
- **Loop unstable (-5 degrees) with MP2 matched to the loads.** Its gm was only 20 uS. Loads now
  run in moderate inversion (12/12) and MP2 is 10/2 at nearly the same current density.
- **Weak-inversion MP2 at ff_hot.** A 60/1 MP2 pushed the loads into triode, giving -55 mV
  offset and 49 dB. Fixed by the same resizing.
- **Slow bias start-up.** 864 um2 of gate on the OTA bias line, charged by 0.5 uA, delayed
  start-up by 2.5 us. Cut to 224 um2.
- **Trim carries of 0.81% at ff_hot.** R_hp switch resistance counts k/(k-1) = 2.3 times because
  it moves k. The NMOS bypasses were widened from 24 um to 48 um.
- **Bit 6 shunted by leakage at ff_hot.** LVT (26 nA/um) and L = 0.15 um pfet_01v8 (0.7 nA/um)
  bypass switches leaked across the largest section. They are pfet_01v8 at L = 0.18 um.
