duntone ripple: 10 mV at 100 kHz on VDDA, analog chain fed 1110 repeated, three ripple periods after it settles

.include circuits/chain.spice
.include benches/adc_load.spice

vdda vdda 0 sin({vdd} 10m 100k)
vddd vddd 0 {vddd}
.include benches/setup.spice

* BITSTREAM 1110
* The dc bench's pattern, so the chain settles as it does there. Its content lies at 1 MHz
* and above, clear of the ripple.
vbit bit_source 0 pulse(0 {vddd} 20n 1n 1n 748n 1u)
rbit bit_source bitin 50
cckl ckl 0 20f

.save v(out) v(vdda)
* KLU is some 20% faster on this chain, and no bench of the chain runs .noise.
.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20n 80u 0 20n
wrdata ripple.txt v(out) v(vdda)
.endc
.end
