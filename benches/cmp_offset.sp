duntone cmp_offset: comparator trip point at the middle level, for the mismatch samples

.include benches/adc_load.spice
.include benches/cmp_bench.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* LEVELS
* The trip search and the test pattern at 0.9 V only
foreach level 0.9
  alter vbase dc = $level
  tran 0.5n 24.8u 0 20n
  wrdata cmp_{$level}.txt v(ain) v(ainref) v(vdc) v(vdc_source) v(est) v(strobe) v(cmp) v(track) v(xcmp.outp) v(xcmp.outn) v(xcmp.a) v(xcmp.c) v(xcmp.latch) i(vddc)
  destroy all
end

.endc
.end
