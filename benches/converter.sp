duntone converter: ideal tone through rcout into the converter, held samples against a fitted sine

.include benches/adc_load.spice

* SUPPLY AND REFERENCES
vdda vdda 0 {vdd}
.include benches/references.spice

* CONVERTER TIMING
* Track 500 ns, hold 500 ns, reset to VCM in the 150 ns before each track, as in the chain benches.
vtrack track_source 0 pulse(0 {vdd} 1.1885u 2n 2n 498n 1u)
rtrack track_source track 50
vtrackb trackb_source 0 pulse({vdd} 0 1.1885u 2n 2n 498n 1u)
rtrackb trackb_source trackb 50
vreset reset_source 0 pulse(0 {vdd} 2.0365u 2n 2n 146n 1u)
rreset reset_source reset 50
vresetb resetb_source 0 pulse({vdd} 0 2.0365u 2n 2n 146n 1u)
rresetb resetb_source resetb 50

* TONE
* 0.8 Vpp at 163 cycles in 65536 clocks of 4 MHz, starting at VCM
vtone tone_source 0 sin(0.9 0.4 9948.73046875 0)
rtone tone_source v2 50

* DEVICE UNDER TEST
xrc v2 out 0 rcout
xadc out adc vcm track trackb reset resetb 0 vdda adc_load

.ic v(xrc.mid)=0.9 v(out)=0.9 v(adc)=0.9
.save v(out) v(adc) v(track) v(xadc.xtrack.gate) v(xadc.xreset.gate) v(vcm)
.options klu
* At the default reltol the pedestal of each track scatters by some 0.15 mV from one hold to the
* next with the time steps, which would read as -75 dBc of distortion at tt.
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20n 212u 0 20n
wrdata converter.txt v(out) v(adc) v(track) v(xadc.xtrack.gate) v(xadc.xreset.gate) v(vcm)
.endc
.end
