.include benches/references.spice

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk clk_source clk 50

* ADC SAMPLING AT FCLK/4
* Track 500 ns, hold 500 ns, reset to VCM for the 150 ns before each track.
vtrack track_source 0 pulse(0 {vdd} 1.1885u 2n 2n 498n 1u)
rtrack track_source track 50
vtrackb trackb_source 0 pulse({vdd} 0 1.1885u 2n 2n 498n 1u)
rtrackb trackb_source trackb 50
vreset reset_source 0 pulse(0 {vdd} 2.0365u 2n 2n 146n 1u)
rreset reset_source reset 50
vresetb resetb_source 0 pulse({vdd} 0 2.0365u 2n 2n 146n 1u)
rresetb resetb_source resetb 50

* CHAIN INTO THE CONVERTER
xdut vdda vddd 0 clk iref vrefp vrefn vcm bitin ckl out chain
xadc out adc vcm track trackb reset resetb 0 vdda adc_load
