duntone model: ota and ota2 gain against output level at the corner
.option reltol=1e-6 vntol=1e-10 abstol=1e-14 gmin=1e-15

* SUPPLY, REFERENCE AND BIAS
vdda vdda 0 {vdd}
.param vcm=0.9
vcm cm 0 {vcm}
rcm cm vcm 100
iref 0 iref 10u
riref iref 0 10meg
xbias vdda 0 iref ib1 ib2 bias

* GAIN AGAINST OUTPUT LEVEL
* Inverting loops of two equal res_high_po resistors hold INN near VCM while the input sweeps the
* output, so the tail sits where it does in the integrators.
vin in 0 0.9
xrin1 in inn1 0 sky130_fd_pr__res_high_po w=1 l=1450
xrf1 inn1 out1 0 sky130_fd_pr__res_high_po w=1 l=1450
xg1 vdda 0 ib1 vcm inn1 out1 ota
xrin2 in inn2 0 sky130_fd_pr__res_high_po w=1 l=1450
xrf2 inn2 out2 0 sky130_fd_pr__res_high_po w=1 l=1450
xg2 vdda 0 ib2 vcm inn2 out2 ota2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vin -0.3 2.1 0.005
wrdata gain_sweep.txt v(out1) v(vcm)-v(inn1) v(out2) v(vcm)-v(inn2)
rusage all
.endc
.end
