bias mirror ratios, supply current and start-up
.option num_threads=1

* SUPPLY RAMP AND REFERENCE CURRENT
vdda vdda 0 pwl(0 0 1u {vdd})
iref 0 irefsrc 10u
rref irefsrc 0 10meg
cref irefsrc 0 1p
vmref irefsrc iref 0

xdut vdda 0 iref ib1 ib2 bias

* OTA INPUT DIODES
vm1 ib1 d1 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm2 ib2 d2 0
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save i(vmref) i(vm1) i(vm2) i(vdda) v(ib1) v(iref)
.tran 10n 10u

* FIGURES
.meas tran iref_avg avg i(vmref) from=8u to=10u
.meas tran ib1_avg avg i(vm1) from=8u to=10u
.meas tran ib2_avg avg i(vm2) from=8u to=10u
.meas tran ib1_ratio param='ib1_avg/iref_avg'
.meas tran ib2_ratio param='ib2_avg/iref_avg'
.meas tran iref_ua param='1e6*iref_avg'
.meas tran idd_ua avg par('-1e6*i(vdda)') from=8u to=10u
.meas tran vib1 avg v(ib1) from=8u to=10u
* Start-up ends when both outputs last enter 5% of their 12.5 and 10 uA.
.meas tran ready1 when par('abs(i(vm1)-12.5u)')=0.625u cross=last
.meas tran ready2 when par('abs(i(vm2)-10u)')=0.5u cross=last
.meas tran startup_us param='1e6*max(ready1, ready2)'
.end
