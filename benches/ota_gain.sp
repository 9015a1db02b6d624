ota DC gain against output level, both inputs near VCM
.option num_threads=1
.option reltol=1e-7 vntol=1e-12 abstol=1e-15 gmin=1e-15

* SUPPLY, REFERENCES AND BIAS
vdda vdda 0 {vdd}
.include benches/references.spice
xbias vdda 0 iref ib1 ib2 bias
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INVERTING LOOP
* Two equal res_high_po resistors of about 0.5 Mohm hold INN near VCM while the input sweeps the
* output across its range, so the tail stays where it sits in the integrators.
vin in 0 0.9
xrin in inn 0 sky130_fd_pr__res_high_po w=1 l=1450
xrf inn out 0 sky130_fd_pr__res_high_po w=1 l=1450
xdut vdda 0 ib1 vcm inn out ota

.control
dc vin -0.3 2.1 0.01
let gain = -deriv(v(out))/deriv(v(inn))
let gain_db = 20*log10(abs(gain) + 1e-6)
let offset = 1000*(v(vcm)-v(inn))

* FIGURES
* The ranges below are of the sweep, and the output sits near 1.8 V less the input, so each one
* spans the same output levels: V1 over 0.63 to 1.17 V and V2 at 0.54 of full scale over 0.47 to
* 1.33 V.
meas dc ota_gain_db find gain_db when v(out)=0.9
meas dc gain_min_v1_db min gain_db from=0.63 to=1.17
meas dc gain_min_v2_db min gain_db from=0.47 to=1.33
meas dc out_low_70db_v find v(out) when gain_db=70 cross=last from=0.9 to=2.1
meas dc out_high_70db_v find v(out) when gain_db=70 cross=1 from=-0.3 to=0.9
meas dc offset_mv find offset when v(out)=0.9
.endc
.end
