.subckt duntone_logic VDDD VSS CKL RST cfg_data cfg_enable cfg_target CMP BIT DCBIT STROBE
+ cmp_out cmp_first overload out_of_range

* BRIDGES AND LOGIC
* Bridge delays are set to 10 ps because XSPICE defaults to 1 ns. Both vectors are listed from
* their most significant bit down, in the order of the wrapper's ports.
.model duntone_logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model duntone_logic_core d_cosim simulation="$ROOT/build/cosim_logic/duntone_logic_cosim.so" delay=10p
.model duntone_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1e-15 t_rise=0.2n t_fall=0.2n

Ainput [%vd(CKL VSS) %vd(RST VSS) %vd(cfg_data VSS) %vd(cfg_enable VSS) %vd(cfg_target VSS)
+ %vd(CMP VSS)] [ckl_digital rst_digital data_digital enable_digital target_digital cmp_digital]
+ duntone_logic_in
Acore [ckl_digital rst_digital data_digital enable_digital target_digital cmp_digital]
+ [bit_digital dcbit_digital strobe_digital cmp_out_digital first_digital overload_digital
+ range_digital] duntone_logic_core
Aoutput [bit_digital dcbit_digital strobe_digital cmp_out_digital first_digital overload_digital
+ range_digital] [BIT DCBIT STROBE cmp_out cmp_first overload out_of_range] duntone_logic_out
.ends
