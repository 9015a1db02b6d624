* SUPPLIES
* The comparator and its bias current have their own source, so its current reads alone.
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vddd}
.include benches/references.spice
cvcm vcm 0 5.4p   $ the DAC's decoupling on VCM

* IB3
* 10 uA from the bias block's PMOS output, with its output resistance and drain and wire load
iib3 vddc ib3 10u
rib3 vddc ib3 5meg
cib3 ib3 0 110f

* CONVERTER TIMING
* Track 500 ns, hold 500 ns, reset to VCM in the 150 ns before each track, as in the chain
* benches. The converter samples as TRACK falls, 1.6895 us and every microsecond after.
vtrack track_source 0 pulse(0 {vdd} 1.1885u 2n 2n 498n 1u)
rtrack track_source track 50
vtrackb trackb_source 0 pulse({vdd} 0 1.1885u 2n 2n 498n 1u)
rtrackb trackb_source trackb 50
vreset reset_source 0 pulse(0 {vdd} 2.0365u 2n 2n 146n 1u)
rreset reset_source reset 50
vresetb resetb_source 0 pulse({vdd} 0 2.0365u 2n 2n 146n 1u)
rresetb resetb_source resetb 50

* STROBE
* From the logic through the kit's buffer, 3.5 ns after the converter's sample, 250 ns high
vstrobe strobe_source 0 pulse(0 {vddd} 1.6925u 0.5n 0.5n 249.5n 1u)
rstrobe strobe_source strobe_in 200
cstrobe strobe_in 0 10f
xstrobe strobe_in 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
cwstrobe strobe 0 20f

* TRIP SEARCH
* est is the AIN at which the comparator trips. After each of the first 14 decisions it moves
* against CMP by a step that shrinks by 0.55 a decision, from 8 mV, so it reaches 17.8 mV either
* way and ends within some 4 uV of the trip point. The test pattern then steps AIN about est.
vbase base 0 dc 0.9 ac 1
rest est base 1e12
cest est 0 1p
vamp amp 0 pwl(0 0 1.7895u 0 1.7905u 0.008 1.8395u 0.008 1.8405u 0 2.7895u 0 2.7905u 0.0044 2.8395u 0.0044 2.8405u 0 3.7895u 0 3.7905u 0.00242 3.8395u 0.00242 3.8405u 0 4.7895u 0 4.7905u 0.001331 4.8395u 0.001331 4.8405u 0 5.7895u 0 5.7905u 0.00073205 5.8395u 0.00073205 5.8405u 0 6.7895u 0 6.7905u 0.000402628 6.8395u 0.000402628 6.8405u 0 7.7895u 0 7.7905u 0.000221445 7.8395u 0.000221445 7.8405u 0 8.7895u 0 8.7905u 0.000121795 8.8395u 0.000121795 8.8405u 0 9.7895u 0 9.7905u 6.69872e-05 9.8395u 6.69872e-05 9.8405u 0 10.7895u 0 10.7905u 3.68429e-05 10.8395u 3.68429e-05 10.8405u 0 11.7895u 0 11.7905u 2.02636e-05 11.8395u 2.02636e-05 11.8405u 0 12.7895u 0 12.7905u 1.1145e-05 12.8395u 1.1145e-05 12.8405u 0 13.7895u 0 13.7905u 6.12974e-06 13.8395u 6.12974e-06 13.8405u 0 14.7895u 0 14.7905u 3.37136e-06 14.8395u 3.37136e-06 14.8405u 0)
best 0 est i=2e-5*v(amp)*(1 - 2*u(v(cmp) - {vdd/2}))

* TEST PATTERN
* +0.3 mV, -0.3 mV, +0.3 mV, -0.4 V, +0.3 mV, +0.4 V, -0.3 mV, -0.3 mV, +0.3 mV about the trip
* point, one a sample from the 15th. AIN is held within 0.05 to 1.5 V, so the opposite
* overdrive is 0.2 V at the 1.3 V level.
vtest test 0 pwl(0 0 14.8895u 0 14.8915u 0.0003 15.8895u 0.0003 15.8915u -0.0003 16.8895u -0.0003 16.8915u 0.0003 17.8895u 0.0003 17.8915u -0.4 18.8895u -0.4 18.8915u 0.0003 19.8895u 0.0003 19.8915u 0.4 20.8895u 0.4 20.8915u -0.0003 21.8895u -0.0003 21.8915u -0.0003 22.8895u -0.0003 22.8915u 0.0003)
bain ain_source 0 v=max(0.05, min(1.5, v(est) + v(test)))

* AIN
* The stimulus's output, rcout's 20 pF behind 1.8 kohm, with the bench's converter on it. A
* second copy without the comparator is the reference for the kick.
rain ain_source ain 1.8k
cain ain 0 20p
xadc ain adc vcm track trackb reset resetb 0 vdda adc_load
rainref ain_source ainref 1.8k
cainref ainref 0 20p
xadcref ainref adcref vcm track trackb reset resetb 0 vdda adc_load

* VDC
* The DC generator's ladder, about 2 Mohm with 20 pF, at the level whose threshold is base
bvdc vdc_source 0 v={vcm} + (v(base) - {vcm})/2
rvdc vdc_source vdc 2meg
cvdc vdc 0 20p

* VDC START
* The first cycles after the operating point move up to 28 fC between VDC and the comparator's
* islands, 1.4 mV at ss_cold, which the ladder would take some 40 us to return. Until 3.5 us,
* after the second decision, VDC is also held through a thick-oxide NMOS of about 1 kohm, as the
* DC generator's wait after a new pattern would settle it. Its gate falls in 20 ns from a 3.3 V
* bench source.
vhold hold_source 0 pwl(0 3.3 3.5u 3.3 3.52u 0)
rhold hold_source hold 1k
xhold vdc_source hold vdc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEVICE UNDER TEST
xcmp vddc 0 ib3 vcm ain vdc strobe cmp cmp
xload cmp 0 0 vddd vddd cmp_load sky130_fd_sc_hd__buf_2   $ the logic's input
cwcmp cmp 0 20f

.save v(ain) v(ainref) v(vdc) v(vdc_source) v(est) v(strobe) v(cmp) v(track)
.save v(xcmp.outp) v(xcmp.outn) v(xcmp.a) v(xcmp.c) v(xcmp.latch) i(vddc)
.save v(vcm) v(xcmp.b) v(xcmp.d) v(xcmp.xsa.gate) v(xcmp.xsb.gate) v(xcmp.xsc.gate)
.save v(xcmp.xsd.gate) v(xcmp.xjp.gate) v(xcmp.xjn.gate)
* At reltol 1e-4 the islands' difference scattered by 1 to 2 mV from one decision to the next
* with the time steps, several times the 0.15 mV that a test decision gives them.
.options reltol=1e-5
