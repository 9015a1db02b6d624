duntone tone: whole chain with the resonator logic, 2000 clocks from reset

.include circuits/chain.spice
.include benches/adc_load.spice
.include rtl/resonator_logic.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include benches/setup.spice
.include benches/logic_setup.spice

.save v(out) v(adc) v(track) v(xdut.v2) v(xdut.bit) v(xdut.p1)
* KLU is some 20% faster on this chain, and no bench of the chain runs .noise.
.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20n 501.1885u 0 20n
wrdata tone.txt v(out) v(adc) v(track) v(xdut.v2) v(xdut.bit) v(xdut.p1)
.endc
.end
