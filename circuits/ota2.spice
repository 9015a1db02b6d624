.subckt ota2 VDDA VSS IB INP INN OUT

* int2's amplifier: the OTA of int1 with its mirror at sixteen times the area.
* int1 cancels its own offset by CDS, but int2's offset sets V1's level at the end of P2, and
* int1's damping units C_d carry that level into V2 as about 1.7 times the offset
* (doc/notes/int2-offset-dc-level.md). Same W/L, so the bias points stay as in ota.

* BIAS MIRROR
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference diode
xmt tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA tail, wide for low Vdsat at ss_cold

* INPUT PAIR
xm1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as in ota, a larger gate defeats the loop bench's injection
xm2 n1 INP tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* MIRROR LOAD
xm3 d1 d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 20 uA per side, W/L of ota, 128 um2 for the offset
xm4 n1 d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 20 uA per side, W/L of ota, 128 um2 for the offset

* SECOND STAGE
xm6 OUT n1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 7x load density, matches the 140 uA sink

* CLASS-AB SINK
* V2 jumps by up to 300 mV at each P2 when int1's C_fb connects. With the sink fixed at 140 uA
* its recovery depended on the level and showed as HD2 in the held tone. n1's step now reaches
* the sink's gate through C_ab, and the resistor sets the rest bias from the diode
* (doc/notes/tone-distortion.md).
xm7 OUT g7 VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 140 uA at rest
xrb7 g7 IB VSS sky130_fd_pr__res_xhigh_po_0p35 l=35 $ about 200 kohm, 0.4 us with C_ab, long against a jump and short against the tone
xcab1 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C_ab, 20 units, about four times xm7's gate so most of n1's step reaches it
xcab2 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab3 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab4 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab5 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab6 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab7 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab8 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab9 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab10 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab11 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab12 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab13 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab14 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab15 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab16 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab17 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab18 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab19 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcab20 n1 g7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* COMPENSATION
xrz n1 nz VSS sky130_fd_pr__res_high_po w=1 l=7 $ about 2.6 kohm, zero near the output pole with 5 to 7 pF and no gain plateau with light loads
xcc1 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 22 units, 2.2 pF: 18 V/us from the 40 uA tail, 70 degrees in int1's P1 at ff_hot
xcc2 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc3 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc4 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc5 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc6 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc7 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc8 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc9 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc10 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc11 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc12 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc13 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc14 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc15 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc16 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc17 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc18 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc19 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc20 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc21 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc22 nz OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* WIRE LOADS
Cwn1 n1 VSS 30f $ the pair and mirror are twice as long as in ota
Cwout OUT VSS 30f
Cwtail tail VSS 25f
Cwg7 g7 VSS 10f $ C_ab sits beside xm7
.ends ota2
