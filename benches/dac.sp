dac settling into the first integrator's input capacitor
.option num_threads=1

* SUPPLIES, REFERENCES AND CLOCK
.param half={vdd/2}
vdda vdda 0 {vdd}
vclk vclk 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_src 0 1.3
rrefp refp_src refp 100
vrefn refn_src 0 0.5
rrefn refn_src refn 100
vcm cm_src 0 0.9
rcm cm_src cm 100
vck ckin 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rck ckin ck 50
xclk vclk 0 ck p1 p1b p1e p1eb p2 p2b p2e p2eb ckl clkgen
cl1 p1 0 0.4p
cl1b p1b 0 0.4p
cl1e p1e 0 0.4p
cl1eb p1eb 0 0.4p
cl2 p2 0 0.4p
cl2b p2b 0 0.4p
cl2e p2e 0 0.4p
cl2eb p2eb 0 0.4p
clkl ckl 0 50f

* BITSTREAM
* BIT changes 50 ns into P2 and alternates each period, as the logic would on CKL.
vbit bitin 0 pulse(0 {vddd} 50n 1n 1n 249n 500n)
xbuf bitin 0 0 vddd vddd bit sky130_fd_sc_hd__buf_2

xdut vdda 0 bit p1 p1b p2 p2b refp refn cm dl dac

* INPUT CAPACITOR OF THE FIRST INTEGRATOR
* The 1 nF capacitor and 20 ohm stand in for the integrator's virtual ground near 0.9 V
* until the real int1 is placed here.
xcu1 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu2 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu3 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu4 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu5 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu6 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu7 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu8 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu9 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu10 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu11 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu12 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu13 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu14 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu15 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu16 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu17 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu18 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu19 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu20 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu21 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu22 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu23 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu24 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu25 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu26 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu27 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu28 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu29 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu30 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu31 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu32 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcu33 dl vg sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
cvg vg 0 1n
rvg vg vgs 20
vvg vgs 0 0.9

.save v(dl) v(p1) v(p2) i(vdda)
.tran 0.1n 1.75u

* SETTLING IN FOUR PHASES
* P1 of the fifth period (BIT high, VCM to VREFP), P2 and P1 of the sixth (back to VCM, then
* VREFN) and P2 of the seventh (VREFN to VCM). The band is 0.01% of the 0.4 V step.
.param band=40u
.meas tran edge_vrefp when v(p1)=half rise=1 td=1120n
.meas tran last_vrefp when par('abs(v(dl)-1.3)')=band cross=last from=1120n to=1244n
.meas tran settle_vrefp_ns param='1e9*(last_vrefp-edge_vrefp)'
.meas tran err_vrefp_uv find par('1e6*(v(dl)-1.3)') at=1244n
.meas tran edge_vcm_down when v(p2)=half rise=1 td=1245n
.meas tran last_vcm_down when par('abs(v(dl)-0.9)')=band cross=last from=1245n to=1369n
.meas tran settle_vcm_down_ns param='1e9*(last_vcm_down-edge_vcm_down)'
.meas tran err_vcm_down_uv find par('1e6*(v(dl)-0.9)') at=1369n
.meas tran edge_vrefn when v(p1)=half rise=1 td=1370n
.meas tran last_vrefn when par('abs(v(dl)-0.5)')=band cross=last from=1370n to=1494n
.meas tran settle_vrefn_ns param='1e9*(last_vrefn-edge_vrefn)'
.meas tran err_vrefn_uv find par('1e6*(v(dl)-0.5)') at=1494n
.meas tran edge_vcm_up when v(p2)=half rise=1 td=1495n
.meas tran last_vcm_up when par('abs(v(dl)-0.9)')=band cross=last from=1495n to=1619n
.meas tran settle_vcm_up_ns param='1e9*(last_vcm_up-edge_vcm_up)'
.meas tran err_vcm_up_uv find par('1e6*(v(dl)-0.9)') at=1619n

* FIGURES
.meas tran dac_settle_ns param='max(max(settle_vrefp_ns, settle_vcm_down_ns), max(settle_vrefn_ns, settle_vcm_up_ns))'
.meas tran err_max_uv param='max(max(abs(err_vrefp_uv), abs(err_vcm_down_uv)), max(abs(err_vrefn_uv), abs(err_vcm_up_uv)))'
.meas tran iavg_ua avg par('-1e6*i(vdda)') from=750n to=1750n
.end
