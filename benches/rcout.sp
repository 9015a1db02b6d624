rcout settling of one 500 ns track into the converter's sampling capacitor
.option num_threads=1

* SUPPLY, REFERENCES AND CONVERTER TIMING
* Track 500 ns from 1.2 us, reset to VCM in the 150 ns before it.
vdda vdda 0 {vdd}
.include benches/references.spice
vtrack track_source 0 pwl(0 0 1.2u 0 1.202u {vdd} 1.7u {vdd} 1.702u 0)
rtrack track_source track 50
vtrackb trackb_source 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0 1.7u 0 1.702u {vdd})
rtrackb trackb_source trackb 50
vreset reset_source 0 pwl(0 0 1.048u 0 1.05u {vdd} 1.195u {vdd} 1.197u 0)
rreset reset_source reset 50
vresetb resetb_source 0 pwl(0 {vdd} 1.048u {vdd} 1.05u 0 1.195u 0 1.197u {vdd})
rresetb resetb_source resetb 50

* V2 AT THE TOP OF THE TONE
* int2's OTA holds V2 in closed loop, taken here as 50 ohm at the tone's peak of 1.3 V.
vv2 v2_source 0 1.3
rv2 v2_source v2 50

xdut v2 out 0 rcout
xadc out adc vcm track trackb reset resetb 0 vdda adc_load
.include benches/adc_load.spice

.ic v(xdut.mid)=1.3 v(out)=1.3 v(adc)=0.9
.save v(out) v(adc) v(v2)
.tran 0.1n 1.75u 0 0.5n

* FIGURES
* The kick from the reset capacitor decays with R (10 pF + 2 pF). The time constant is read
* from the held error at two instants of the track.
.meas tran err_300_mv find par('1000*(1.3-v(adc))') at=1.5u
.meas tran err_450_mv find par('1000*(1.3-v(adc))') at=1.65u
.meas tran tau_ns param='150/ln(err_300_mv/err_450_mv)'
.meas tran track_taus param='500/tau_ns'
.meas tran held_err_mv find par('1000*(1.3-v(adc))') at=1.74u
.end
