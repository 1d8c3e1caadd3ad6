* Ideal threshold watch: RESETB follows VDD once VH is 40 mV above VREF and drops 10 mV above
* it, while PORB is high and PD low. Supply current at 1.8 V is 1 uA through RIDLE while PD is
* low, 18 uA more through RDOWN while released, and 10 nA through RLEAK.
.subckt nr_valid VDD VSS PD VH VREF PORB RESETB
swabove VDD porok VH VREF above
swporb porok run PORB VSS on
swpd run RESETB VDD PD on
rdown RESETB VSS 100k

* SUPPLY CURRENT
swidle VDD idle VDD PD on
ridle idle VSS 1.8meg
rleak VDD VSS 180meg

.model above sw vt=0.025 vh=0.015 ron=1 roff=1e12
.model on sw vt=0.9 vh=0 ron=1 roff=1e12
.ends nr_valid
