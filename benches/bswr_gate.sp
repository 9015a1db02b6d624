bswr boosted gate against its channel, with the boost lifted from VCM as in xsy and xscds
.option num_threads=1

* SUPPLY, REFERENCE AND CLOCK
vdda vdda 0 {vdd}
vck ckin 0 pulse(0 {vdd} 10n 2n 2n 121n 250n)
rck ckin ck 50
cwck ck 0 20f
vcm cmin 0 0.9
rcm cmin cm 100

* SWITCHES UNDER TEST
* The channel sits at a V1 level held through 100 ohm, and B carries int1's sampling capacitors.
.subckt gatepoint vdda ck cm level=0.9
vin in 0 {level}
rin in a 100
xsw vdda 0 ck cm a b bswr
cl b 0 1p
.ends gatepoint

x0p5 vdda ck cm gatepoint level=0.5
x0p66 vdda ck cm gatepoint level=0.66
x0p9 vdda ck cm gatepoint level=0.9

.save v(ck) v(x0p5.a) v(x0p5.xsw.gate) v(x0p66.a) v(x0p66.xsw.gate) v(x0p9.xsw.gate)
.tran 0.1n 1260n

* MEASUREMENTS
* Over the last three clocks, after the boost capacitors have charged
.meas tran gate_peak_v max v(x0p9.xsw.gate) from=510n to=1260n
.meas tran oxide_0p5_v max par('v(x0p5.xsw.gate)-v(x0p5.a)') from=510n to=1260n
.meas tran oxide_0p66_v max par('v(x0p66.xsw.gate)-v(x0p66.a)') from=510n to=1260n
.end
