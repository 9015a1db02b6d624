duntone offset_cds: int1 offset at V2 with and without correlated double sampling
.include circuits/chain.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.include benches/references.spice

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 10n 2n 2n 123n 250n)
rclk clk_source clk 50

* BITSTREAM 10
vbit bit_source 0 pulse(0 {vddd} 30n 1n 1n 249n 500n)
rbit bit_source bitin 50

* THREE CHAINS
* All three keep their offset sampling. a carries 5 mV at int1's inverting input all the time, so
* the sampling in P1 takes it out. c carries the same 5 mV only while P2 is high, so the sampling
* never sees it, as in an integrator without offset sampling whose summing node is reset to VCM.
* b is the reference. Each chain has its own ADC load capacitor on OUT.
xa vdda vddd 0 clk iref vrefp vrefn vcm bitin ckla outa chain
xb vdda vddd 0 clk irefb vrefp vrefn vcm bitin cklb outb chain
xc vdda vddd 0 clk irefc vrefp vrefn vcm bitin cklc outc chain
cadca outa 0 2p
cadcb outb 0 2p
cadcc outc 0 2p

* BIAS
* b and c get their own copy of the bench's 10 uA reference. A reference shared by the chains
* starves every OTA and moves V2 by several millivolts.
irefb 0 irefb 10u
rirefb irefb 0 10meg
cirefb irefb 0 1p
irefc 0 irefc 10u
rirefc irefc 0 10meg
cirefc irefc 0 1p

* OFFSET
* Tying int1's offset switch off instead leaves its summing node without a DC path. int1 then
* stops integrating, and V2 drifts for hundreds of microseconds toward a level set by the charge
* left on S at the start.
voffa xa.xint1.si xa.xint1.s 5m
boffc xc.xint1.si xc.xint1.s v={5m/vdd}*v(xc.p2)

* START
.ic v(xa.v2)=0.9 v(xb.v2)=0.9 v(xc.v2)=0.9 v(xa.xint2.s2)=0.9 v(xb.xint2.s2)=0.9
+ v(xc.xint2.s2)=0.9 v(xa.xint1.s)=0.9 v(xb.xint1.s)=0.9 v(xc.xint1.s)=0.9 v(xa.xint1.y)=0.9
+ v(xb.xint1.y)=0.9 v(xc.xint1.y)=0.9 v(xa.v1)=0.9 v(xb.v1)=0.9 v(xc.v1)=0.9

.save v(xa.v2) v(xb.v2) v(xc.v2)
* KLU is some 20% faster on this chain, and the bench runs no .noise.
.options klu
.tran 20n 80.01u 0 20n

* V2 AVERAGED OVER THE LAST 4 US
.meas tran v2a avg v(xa.v2) from=76.01u to=80.01u
.meas tran v2b avg v(xb.v2) from=76.01u to=80.01u
.meas tran v2c avg v(xc.v2) from=76.01u to=80.01u
.meas tran v2b_early avg v(xb.v2) from=66.01u to=70.01u
.meas tran v2c_early avg v(xc.v2) from=66.01u to=70.01u
.meas tran cds_mv param='(v2a - v2b)*1000'
.meas tran no_cds_mv param='(v2c - v2b)*1000'
.meas tran no_cds_drift_mv param='(v2c - v2b - v2c_early + v2b_early)*1000'
.meas tran v2_error_mv param='(v2b - 0.9)*1000'
.end
