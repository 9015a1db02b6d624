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

* FOUR CHAINS
* a and b keep their offset sampling, c and d have it disabled. a and c carry a 5 mV offset at
* int1's inverting input. Each chain has its own ADC load capacitor on OUT.
xa vdda vddd 0 clk iref vrefp vrefn vcm bitin ckla outa chain
xb vdda vddd 0 clk iref vrefp vrefn vcm bitin cklb outb chain
xc vdda vddd 0 clk iref vrefp vrefn vcm bitin cklc outc chain
xd vdda vddd 0 clk iref vrefp vrefn vcm bitin ckld outd chain
cadca outa 0 2p
cadcb outb 0 2p
cadcc outc 0 2p
cadcd outd 0 2p

* OFFSET
voffa xa.xint1.si xa.xint1.s 5m
voffc xc.xint1.si xc.xint1.s 5m

* OFFSET SAMPLING DISABLED
* The sampling switch's gate is held low and C_A's bottom plate is tied to V1, which leaves a
* plain integrator with the same capacitors.
vcdsc xc.xint1.xscds.gate 0 0
vcdsd xd.xint1.xscds.gate 0 0
vholdc xc.xint1.y xc.v1 0
vholdd xd.xint1.y xd.v1 0

* START
* Without offset sampling nothing sets V1 at the operating point, so V1 starts at VCM too.
.ic v(xa.v2)=0.9 v(xb.v2)=0.9 v(xc.v2)=0.9 v(xd.v2)=0.9 v(xa.xint2.s2)=0.9 v(xb.xint2.s2)=0.9
+ v(xc.xint2.s2)=0.9 v(xd.xint2.s2)=0.9 v(xa.xint1.s)=0.9 v(xb.xint1.s)=0.9 v(xc.xint1.s)=0.9
+ v(xd.xint1.s)=0.9 v(xa.xint1.y)=0.9 v(xb.xint1.y)=0.9 v(xa.v1)=0.9 v(xb.v1)=0.9 v(xc.v1)=0.9
+ v(xd.v1)=0.9

.save v(xa.v2) v(xb.v2) v(xc.v2) v(xd.v2)
.tran 1n 60.01u 0 2n

* V2 AVERAGED OVER THE LAST 4 US
.meas tran v2a avg v(xa.v2) from=56.01u to=60.01u
.meas tran v2b avg v(xb.v2) from=56.01u to=60.01u
.meas tran v2c avg v(xc.v2) from=56.01u to=60.01u
.meas tran v2d avg v(xd.v2) from=56.01u to=60.01u
.meas tran cds_mv param='(v2a - v2b)*1000'
.meas tran no_cds_mv param='(v2c - v2d)*1000'
.meas tran v2_error_mv param='(v2b - 0.9)*1000'
.end
