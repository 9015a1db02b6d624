duntone dc: analog chain fed 1110 repeated, level after 600 clocks

.include circuits/chain.spice
.include benches/adc_load.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include benches/setup.spice
.param gain={33/16} density=0.75
.param videal={vcm + gain*(vrefp - vrefn)/2*(2*density - 1)}

* BITSTREAM 1110
* Bits change 20 ns into P2, where the logic would move them.
vbit bit_source 0 pulse(0 {vddd} 20n 1n 1n 748n 1u)
rbit bit_source bitin 50
cckl ckl 0 20f

.save v(out) v(adc)
* KLU is some 20% faster on this chain, and no bench of the chain runs .noise.
.options klu
.tran 20n 151u 0 20n

* LEVEL AFTER 600 CLOCKS
* err_pct is the sample that the converter holds; avg_err_pct averages OUT over one bitstream period.
.meas tran held find v(adc) at=150.8885u
.meas tran average avg v(out) from=150u to=151u
.meas tran err_pct param='abs(held - videal)/abs(videal - vcm)*100'
.meas tran avg_err_pct param='abs(average - videal)/abs(videal - vcm)*100'
.end
