.subckt resonator_logic VDDD VSS CKL RST BIT

* BRIDGES AND LOGIC
* Bridge delays are set to 10 ps because XSPICE defaults to 1 ns.
.model resonator_logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model resonator_logic_core d_cosim simulation="$ROOT/build/cosim/resonator_cosim.so" delay=10p
.model resonator_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1e-15 t_rise=0.2n t_fall=0.2n

Ainput [%vd(RST VSS) %vd(CKL VSS)] [rst_digital ckl_digital] resonator_logic_in
Acore [rst_digital ckl_digital] [bit_digital] resonator_logic_core
Aoutput [bit_digital] [BIT] resonator_logic_out
.ends
