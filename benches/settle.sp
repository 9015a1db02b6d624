duntone settle: int1 settling after the clock edge that starts P2, largest steps up and down
.include circuits/chain.spice
.include benches/adc_load.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.include benches/references.spice

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 10n 2n 2n 123n 250n)
rclk clk_source clk 50

* BITSTREAM
* Twelve ones then twenty zeros drive V1 to about +0.27 V and -0.30 V from VCM, the widest
* swings of a half-scale tone. Bits change 20 ns into P2.
vbit bit_source 0 pwl(0 0 30n 0 31n {vddd} 3030n {vddd} 3031n 0)
rbit bit_source bitin 50
cckl ckl 0 20f

* ADC LOAD
* Held in track, so the 2 pF stays on OUT. With the reset switch clocking, the transient stalls
* (timestep too small) at a P2 to P1 edge inside the reset pulse, trapezoidal or Gear alike.
vtrack track 0 {vdd}
vtrackb trackb 0 0
vreset reset 0 0
vresetb resetb 0 {vdd}

* START
* Nothing holds V2 at DC until the loop has run for tens of microseconds, so the integrators
* start from VCM.
.ic v(xdut.v1)=0.9 v(xdut.v2)=0.9 v(out)=0.9 v(xdut.xint1.s)=0.9 v(xdut.xint1.y)=0.9 v(xdut.xint2.s2)=0.9

* DEVICE UNDER TEST
xdut vdda vddd 0 clk iref vrefp vrefn vcm bitin ckl out chain
xadc out adc vcm track trackb reset resetb 0 vdda adc_load

.save v(clk) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.v1)
.tran 0.25n 8.51u 0 0.5n

.control
run
wrdata settle.txt v(clk) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.v1)
.endc
.end
