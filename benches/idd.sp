duntone idd: analog supply current with the tone running, and the first clocks after power-up

.include circuits/chain.spice
.include benches/adc_load.spice
.include rtl/resonator_logic.spice

* SUPPLIES RAMP UP IN 1 US
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
.include benches/setup.spice
.include benches/logic_setup.spice

.param clock=250n ramp=1u
.param working={0.9*vdd} boost_level={0.9 + 0.8*vdd}

* xsy_gate is the extracted int1's flat name of the gate node inside xsy.
.save v(xdut.p2) v(xdut.xint1.xsy_gate) i(vdda)
* KLU is some 20% faster on this chain, and no bench of the chain runs .noise.
.options klu
.tran 20n 21.1885u 0 20n

* CURRENT OVER 40 CLOCKS AFTER 40
.meas tran iavg avg i(vdda) from=11.1885u to=21.1885u
.meas tran analog_ma param='-iavg*1e3'

* START-UP
* Clocks counted from the end of the supply ramp until P2 first reaches 90% of VDDA, and
* until the boosted gate of int1's integrating switch first stands 0.8 VDDA above VCM.
.meas tran phase_up when v(xdut.p2)=working rise=1
.meas tran boost_up when v(xdut.xint1.xsy_gate)=boost_level rise=1
.meas tran clock_start_clocks param='max(0, ceil((phase_up - ramp)/clock))'
.meas tran boost_start_clocks param='max(0, ceil((boost_up - ramp)/clock))'
.end
