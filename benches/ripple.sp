duntone ripple: 10 mV at 100 kHz on VDDA with the tone running, 600 clocks from reset

.include circuits/chain.spice
.include benches/adc_load.spice
.include rtl/resonator_logic.spice

vdda vdda 0 sin({vdd} 10m 100k)
vddd vddd 0 {vddd}
.include benches/setup.spice
.include benches/logic_setup.spice

.save v(out) v(vdda)
* KLU is some 20% faster on this chain, and no bench of the chain runs .noise.
.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20n 151.1885u 0 20n
wrdata ripple.txt v(out) v(vdda)
.endc
.end
