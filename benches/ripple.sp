duntone ripple: 10 mV at 100 kHz on VDDA with the tone running

.include circuits/chain.spice
.include benches/adc_load.spice
.include rtl/resonator_logic.spice

vdda vdda 0 sin({vdd} 10m 100k)
vddd vddd 0 {vddd}
.include benches/setup.spice
.include benches/logic_setup.spice

.save v(out) v(vdda)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 201.1885u 0 2n
wrdata ripple.txt v(out) v(vdda)
.endc
.end
