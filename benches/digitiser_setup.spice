* LOGIC WITH EVERY PORT
* Reset is released in P1 of clock 4, so the first logic edge after it is a whole one. Memory B
* is written while the tone starts (memory_write.spice), and CMP comes back from the comparator.
vrst rst_source 0 pwl(0 {vddd} 1.1865u {vddd} 1.1885u 0)
rrst rst_source rst 50
.include benches/memory_write.spice
xlogic vddd 0 ckl rst cfg_data cfg_enable cfg_target cmp bitin dcbit_logic strobe_logic cmp_out
+ cmp_first overload out_of_range duntone_logic

* KIT BUFFERS INTO THE ANALOG BLOCKS
xbuffer_dc dcbit_logic 0 0 vddd vddd dcbit sky130_fd_sc_hd__buf_2
xbuffer_strobe strobe_logic 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
Cwdcbit dcbit 0 15f
Cwstrobe strobe 0 15f
Cwcmp cmp 0 10f

* DC LEVEL GENERATOR AND COMPARATOR ON OUT
xdcgen vdda 0 dcbit vrefp vrefn vdc dcgen
xcmp vdda 0 ib3 vcm out vdc strobe cmp cmp
Cwvdc vdc 0 20f
Cwain out 0 20f   $ from OUT to the comparator's AIN
