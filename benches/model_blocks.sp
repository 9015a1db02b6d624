duntone model: ota and ota2 loop gain and slew, switch resistance and passives at the corner
.option reltol=1e-6 vntol=1e-10 abstol=1e-14 gmin=1e-15

* SUPPLY AND REFERENCES
* Each bias instance has its own 10 uA reference, because every OTA mirrors from its own diode.
vdda vdda 0 {vdd}
.param vcm=0.9
vcm cm 0 {vcm}
rcm cm vcm 100
iref_loop 0 iref_loop 10u
riref_loop iref_loop 0 10meg
iref_slew 0 iref_slew 10u
riref_slew iref_slew 0 10meg
xbias_loop vdda 0 iref_loop ib1a ib2a bias
xbias_slew vdda 0 iref_slew ib1s ib2s bias

* LOOP GAIN IN THE TRANSFER PHASE
* The loop is broken at the inverting input, which a 10 pF MIM drives and a res_high_po from the
* output biases. The output carries its feedback network as a load. For int1 in P2 that is C_A
* and C_d (460 units) into C_dac and C_fb (49 units), with 12 units for C_A's bottom plates,
* C_in2 and wires. For int2 in P1 it is C_B (108 units) into C_in2 (3 units), with rcout.
* Capacitors are single MIM devices of the same area, and the node between them is held at VCM
* for DC.
vac acsrc 0 0.9 ac 1
rac acsrc acin 100
xcca1 acin ina1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrfa1 ina1 outa1 0 sky130_fd_pr__res_high_po w=1 l=1450
xcfa1 outa1 fba1 sky130_fd_pr__cap_mim_m3_1 w=148.4 l=148.4
xcsa1 fba1 vcm sky130_fd_pr__cap_mim_m3_1 w=48.4 l=48.4
xrba1 fba1 vcm 0 sky130_fd_pr__res_high_po w=1 l=1450
xcla1 outa1 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xa1 vdda 0 ib1a vcm ina1 outa1 ota
xcca2 acin ina2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrfa2 ina2 outa2 0 sky130_fd_pr__res_high_po w=1 l=1450
xcfa2 outa2 fba2 sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xcsa2 fba2 vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrba2 fba2 vcm 0 sky130_fd_pr__res_high_po w=1 l=1450
xla2 outa2 pole2 0 rcout
xa2 vdda 0 ib2a vcm ina2 outa2 ota2

* SLEW IN THE SWITCHED-CAPACITOR FEEDBACK
* A 1 V step through 40 units into 40 units of feedback, so the output steps 1 V about VCM and
* the input pair is driven well past its linear range.
vstep stepsrc 0 pulse(0.4 1.4 100n 1n 1n 300n 1u)
rstep stepsrc step 100
xrs1 step ins1 0 sky130_fd_pr__res_high_po w=1 l=1450
xrfs1 ins1 outs1 0 sky130_fd_pr__res_high_po w=1 l=1450
xcis1 step ins1 sky130_fd_pr__cap_mim_m3_1 w=43.8 l=43.8
xcfs1 ins1 outs1 sky130_fd_pr__cap_mim_m3_1 w=43.8 l=43.8
xcls1 outs1 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xs1 vdda 0 ib1s vcm ins1 outs1 ota
xrs2 step ins2 0 sky130_fd_pr__res_high_po w=1 l=1450
xrfs2 ins2 outs2 0 sky130_fd_pr__res_high_po w=1 l=1450
xcis2 step ins2 sky130_fd_pr__cap_mim_m3_1 w=43.8 l=43.8
xcfs2 ins2 outs2 sky130_fd_pr__cap_mim_m3_1 w=43.8 l=43.8
xls2 outs2 poles2 0 rcout
xs2 vdda 0 ib2s vcm ins2 outs2 ota2

* SWITCH RESISTANCE
* Each switch carries about 20 uA from A into a resistor returned 50 mV below its level, as in
* the bsw bench, read late in the fifth high phase.
vck ckin 0 pulse(0 {vdd} 10n 2n 2n 121n 250n)
rck ckin ck 50
cwck ck 0 20f
.param rsense=2k dv=0.05
.subckt ronr vdda ck vcm level=0.9
vin in 0 {level}
rin in a 100
xsw vdda 0 ck vcm a b bswr
rs b ret {rsense}
vret ret 0 {level-dv}
cl b 0 1p
.ends ronr
.subckt ronb vdda ck level=0.9
vin in 0 {level}
rin in a 100
xsw vdda 0 ck a b bsw
rs b ret {rsense}
vret ret 0 {level-dv}
cl b 0 1p
.ends ronb
xr0p6 vdda ck vcm ronr level=0.6
xr0p9 vdda ck vcm ronr level=0.9
xr1p2 vdda ck vcm ronr level=1.2
xb0p6 vdda ck ronb level=0.6
xb0p9 vdda ck ronb level=0.9
xb1p2 vdda ck ronb level=1.2

* PASSIVES
* rcout's two resistors between two 100 ohm sources 0.1 V apart, and one capacitor unit at 1 MHz.
vpa pasrc 0 1.0
rpa pasrc pa 100
vpb pbsrc 0 0.9
rpb pbsrc pb 100
xrc pa pb 0 rcout
vunit usrc 0 0 ac 1
runit usrc unit 1k
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let r1 = 100 * (v(pa) - v(xrc.mid)) / (v(pasrc) - v(pa))
let r2 = 100 * (v(xrc.mid) - v(pb)) / (v(pasrc) - v(pa))
print r1 r2
wrdata passive_op.txt r1 r2

ac dec 40 1e3 1e9
wrdata loop_ac.txt real(v(outa1)) imag(v(outa1)) real(v(ina1)) imag(v(ina1)) real(v(outa2)) imag(v(outa2)) real(v(ina2)) imag(v(ina2)) real(v(unit)) imag(v(unit)) real(v(usrc)) imag(v(usrc))

tran 0.1n 1140n
wrdata transient.txt v(outs1) v(outs2) v(xr0p6.a) v(xr0p6.b) v(xr0p9.a) v(xr0p9.b) v(xr1p2.a) v(xr1p2.b) v(xb0p6.a) v(xb0p6.b) v(xb0p9.a) v(xb0p9.b) v(xb1p2.a) v(xb1p2.b)
rusage all
.endc
.end
