duntone digitise: the DC ladder's response and the comparator's trip points, hysteresis and noise for the digitiser model

.include benches/adc_load.spice
.include benches/cmp_bench.spice

* DC LEVEL GENERATOR
* DCBIT held low, so the NMOS holds SW on VREFN, which carries the AC source behind the bench's
* 100 ohm. VDC carries the comparator's 100 fF as in the dcgen bench.
vladref ladref 0 dc 0.5 ac 1
rladref ladref ladvrefn 100
vladbit ladbit 0 0
xladder vdda 0 ladbit vrefp ladvrefn ladvdc dcgen
cladvdc ladvdc 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* LADDER
save v(ladvdc) v(xladder.mid) v(ladref)
op
ac dec 20 10 10meg
wrdata ladder_ac.txt real(v(ladvdc)) imag(v(ladvdc)) real(v(xladder.mid)) imag(v(xladder.mid)) real(v(ladref)) imag(v(ladref))
destroy all

* TRIP POINTS
* The search of the comparator bench alone, as far as the 15th sample, where the trip is read
delete all
save v(ain) v(ainref) v(vdc) v(vdc_source) v(est) v(strobe) v(cmp) v(track) v(xcmp.outp) v(xcmp.outn) v(xcmp.a) v(xcmp.c) v(xcmp.latch) i(vddc)
foreach level 0.5 0.7 1.1 1.3
  alter vbase dc = $level
  tran 0.5n 15.75u 0 20n
  wrdata trip_{$level}.txt v(ain) v(ainref) v(vdc) v(vdc_source) v(est) v(strobe) v(cmp) v(track) v(xcmp.outp) v(xcmp.outn) v(xcmp.a) v(xcmp.c) v(xcmp.latch) i(vddc)
  destroy all
end

* MIDDLE LEVEL
* The whole test pattern, for the hysteresis after the 0.4 V overdrives
alter vbase dc = 0.9
tran 0.5n 24.8u 0 20n
wrdata trip_0.9.txt v(ain) v(ainref) v(vdc) v(vdc_source) v(est) v(strobe) v(cmp) v(track) v(xcmp.outp) v(xcmp.outn) v(xcmp.a) v(xcmp.c) v(xcmp.latch) i(vddc)
destroy all

* SAMPLED NOISE
save all
op
noise v(xcmp.a,xcmp.c) vbase dec 10 1 1e11
print onoise_total > cmp_noise_ac.txt
destroy all
noise v(xcmp.b,xcmp.d) vbase dec 10 1 1e11
print onoise_total > cmp_noise_bd.txt
.endc
.end
