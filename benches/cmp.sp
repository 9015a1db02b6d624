duntone cmp: comparator trip point, decisions at 0.3 mV, kicks and current at five levels

.include benches/adc_load.spice
.include benches/cmp_bench.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* SWITCH OXIDE
* The larger of a switch's gate to channel voltages at each time point, and the worst of all six
define larger(first, second) (first + second + abs(first - second)) / 2
define stress(gate, one, other) larger(abs(gate - one), abs(gate - other))

* LEVELS
* One run a level: the trip search and the test pattern about it
foreach level 0.5 0.7 0.9 1.1 1.3
  alter vbase dc = $level
  tran 0.5n 24.8u 0 20n
  wrdata cmp_{$level}.txt v(ain) v(ainref) v(vdc) v(vdc_source) v(est) v(strobe) v(cmp) v(track) v(xcmp.outp) v(xcmp.outn) v(xcmp.a) v(xcmp.c) v(xcmp.latch) i(vddc)
  let oxide = stress(v(xcmp.xsa.gate), v(ain), v(xcmp.a))
  let oxide = larger(oxide, stress(v(xcmp.xsb.gate), v(vcm), v(xcmp.b)))
  let oxide = larger(oxide, stress(v(xcmp.xsc.gate), v(vdc), v(xcmp.c)))
  let oxide = larger(oxide, stress(v(xcmp.xsd.gate), v(vdc), v(xcmp.d)))
  let oxide = larger(oxide, stress(v(xcmp.xjp.gate), v(xcmp.a), v(xcmp.b)))
  let oxide = larger(oxide, stress(v(xcmp.xjn.gate), v(xcmp.c), v(xcmp.d)))
  wrdata cmp_oxide_{$level}.txt oxide
  destroy all
end

* SAMPLED NOISE
* Tracking at the middle level, the noise that each pair of islands holds when the switches open
alter vbase dc = 0.9
save all
op
noise v(xcmp.a,xcmp.c) vbase dec 10 1 1e11
print onoise_total > cmp_noise_ac.txt
destroy all
noise v(xcmp.b,xcmp.d) vbase dec 10 1 1e11
print onoise_total > cmp_noise_bd.txt
.endc
.end
