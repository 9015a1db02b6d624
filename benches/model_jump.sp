duntone model: V2's jump when int1's C_fb connects to it at each P2, at the corner
* The default gmin, since at 1e-15 the operating point of ota2's class-AB gate fails at ss_cold.
.option reltol=1e-6 vntol=1e-10 abstol=1e-14

* SUPPLY, REFERENCE AND BIAS
vdda vdda 0 {vdd}
.param vcm=0.9 level=0.9
vcm cm 0 {vcm}
rcm cm vcm 100
iref 0 iref 10u
riref iref 0 10meg
xbias vdda 0 iref ib1 ib2 bias

* CLOCK PHASES
* P1 from 0 to 122 ns and P2 from 125 to 247 ns, as the clock generator gives them.
vp1 p1src 0 pulse(0 {vdd} 0 2n 2n 118n 250n)
rp1 p1src p1 50
cwp1 p1 0 40f
vp2 p2src 0 pulse(0 {vdd} 125n 2n 2n 118n 250n)
rp2 p2src p2 50
cwp2 p2 0 40f

* INT2 IN P2
* ota2 holds V2 on C_B with S2 floating. Two long res_high_po set the DC level, and their time
* constant with C_B (some 5 us) leaves the clock's charge to the amplifier.
vlevel levelsrc 0 {2*vcm-level}
xrin levelsrc s2 0 sky130_fd_pr__res_high_po w=1 l=1450
xrf s2 v2 0 sky130_fd_pr__res_high_po w=1 l=1450
xcb s2 v2 sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xa vdda 0 ib2 vcm s2 v2 ota2
cws2 s2 0 30f
cwv2 v2 0 216f
xpole v2 out 0 rcout

* C_FB AND ITS SWITCHES
* C_fb's top plate is int1's summing node, which its amplifier holds near VCM.
xcfb vcm f sky130_fd_pr__cap_mim_m3_1 w=27.68 l=27.68
xsf1 vdda 0 p1 vcm vcm f bswr
xsf2 vdda 0 p2 v2 v2 f bswr
cwf f 0 32f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach value 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alterparam level = $value
  reset
  tran 0.2n 1000n
  wrdata jump_$value v(v2) v(f)
end
rusage all
.endc
.end
