duntone v2_offset: V2 at density 1/2 from a bench-fed 10 bitstream, settled after 600 clocks

.include circuits/chain.spice
.include benches/adc_load.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include benches/setup.spice

* BITSTREAM 10
* Bits change 20 ns into P2, where the logic would move them.
vbit bit_source 0 pulse(0 {vddd} 20n 1n 1n 248n 500n)
rbit bit_source bitin 50
cckl ckl 0 20f

.save v(xdut.v2) v(out) v(adc)
* KLU is some 20% faster on this chain, and no bench of the chain runs .noise.
.options klu
.tran 20n 151u 0 20n

* V2 OVER THE LAST 16 CLOCKS
* The average takes in the spikes at the start of each P2. The held level is read late in P2,
* after they have died away, in two clocks of each bit.
.meas tran v2_average avg v(xdut.v2) from=146u to=150u
.meas tran v2_early avg v(xdut.v2) from=126u to=130u
.meas tran v2_held_a find v(xdut.v2) at=149.615u
.meas tran v2_held_b find v(xdut.v2) at=149.865u
.meas tran v2_held_c find v(xdut.v2) at=148.615u
.meas tran v2_held_d find v(xdut.v2) at=148.865u
.meas tran out_average avg v(out) from=146u to=150u
.meas tran adc_held find v(adc) at=150.8885u

* OFFSETS FROM VCM
.meas tran v2_avg_offset_mv param='(v2_average - vcm)*1000'
.meas tran v2_held_offset_mv param='((v2_held_a + v2_held_b + v2_held_c + v2_held_d)/4 - vcm)*1000'
.meas tran v2_drift_mv param='(v2_average - v2_early)*1000'
.meas tran out_avg_offset_mv param='(out_average - vcm)*1000'
.meas tran adc_held_offset_mv param='(adc_held - vcm)*1000'
.end
