ota and ota2 DC gain against output level, both inputs near VCM
.option num_threads=1
.option reltol=1e-7 vntol=1e-12 abstol=1e-15 gmin=1e-15

* SUPPLY, REFERENCES AND BIAS
vdda vdda 0 {vdd}
.include benches/references.spice
xbias vdda 0 iref ib1 ib2 bias

* INVERTING LOOPS
* Two equal res_high_po resistors of about 0.5 Mohm hold INN near VCM while the input sweeps the
* output across its range, so the tail stays where it sits in the integrators. int1's ota on
* IB1 spans V1's range, int2's ota2 on IB2 spans V2's.
vin in 0 0.9
xrin in inn 0 sky130_fd_pr__res_high_po w=1 l=1450
xrf inn out 0 sky130_fd_pr__res_high_po w=1 l=1450
xdut vdda 0 ib1 vcm inn out ota
xrin2 in inn2 0 sky130_fd_pr__res_high_po w=1 l=1450
xrf2 inn2 out2 0 sky130_fd_pr__res_high_po w=1 l=1450
xdut2 vdda 0 ib2 vcm inn2 out2 ota2

.control
dc vin -0.3 2.1 0.01
let gain = -deriv(v(out))/deriv(v(inn))
let gain_db = 20*log10(abs(gain) + 1e-6)
let offset = 1000*(v(vcm)-v(inn))
let gain2 = -deriv(v(out2))/deriv(v(inn2))
let gain2_db = 20*log10(abs(gain2) + 1e-6)
let offset2 = 1000*(v(vcm)-v(inn2))

* FIGURES
* The ranges below are of the sweep, and the output sits near 1.8 V less the input, so each one
* spans the same output levels: V1 over 0.63 to 1.17 V and V2 at 0.54 of full scale over 0.47 to
* 1.33 V.
* int1's ota over V1's range
meas dc ota_gain_db find gain_db when v(out)=0.9
meas dc gain_min_v1_db min gain_db from=0.63 to=1.17
meas dc offset_mv find offset when v(out)=0.9
meas dc ota_out_low_70db_v find v(out) when gain_db=70 cross=last from=0.9 to=2.1
meas dc ota_out_high_70db_v find v(out) when gain_db=70 cross=1 from=-0.3 to=0.9
* int2's ota2 over V2's range
meas dc ota2_gain_db find gain2_db when v(out2)=0.9
meas dc gain_min_v2_db min gain2_db from=0.47 to=1.33
meas dc out_low_70db_v find v(out2) when gain2_db=70 cross=last from=0.9 to=2.1
meas dc out_high_70db_v find v(out2) when gain2_db=70 cross=1 from=-0.3 to=0.9
meas dc ota2_offset_mv find offset2 when v(out2)=0.9
.endc
.end
