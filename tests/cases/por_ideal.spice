* Ideal power-on reset: RESETB follows VDD above 1.45 V rising and drops below 1.35 V falling.
* PD is filtered by 1 us, so RESETB rises ln 2 us after PD falls. Supply current at 1.8 V is
* 1 uA through RIDLE, 18 uA through RDOWN and 10 nA through RLEAK, and 10 nA in power-down.
.subckt nr_por VDD VSS PD RESETB
swtrip VDD top VDD VSS trip
swpd top RESETB run VSS on
rdown RESETB VSS 100k

* FILTERED POWER-DOWN
rfilt PD pdf 1meg
cfilt pdf VSS 1p
erun run VSS vol='1.8 - V(pdf)'

* SUPPLY CURRENT
swidle VDD idle run VSS on
ridle idle VSS 1.8meg
rleak VDD VSS 180meg

* STATE NODES NAMED AS IN THE CELL
rgood good VSS 1meg
rgoodb goodb VSS 1meg
rok ok VSS 1meg
rokb okb VSS 1meg

.model trip sw vt=1.4 vh=0.05 ron=1 roff=1e12
.model on sw vt=0.9 vh=0 ron=1 roff=1e12
.ends nr_por
