.subckt bias VDDA VSS IREF IB1 IB2

* REFERENCE DIODE AND MIRROR
xmn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ near weak inversion, so the mirror keeps 0.3 V under the PMOS diode at ss_cold
xmn1 pgate IREF VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* PMOS DIODE AND OUTPUTS
xmp0 pgate pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58   $ wide, since the diode needs 1.3 V at ss_cold even so
xmp1 IB1 pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ 12.5 uA, since at 10 uA int1 left V1 short of settled at ss_hot and the tone read -59 dBc THD
xmp2 IB2 pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58

* WIRE LOADS
Cwpg pgate VSS 20f
Cwib1 IB1 VSS 50f   $ routed to int1
Cwib2 IB2 VSS 50f   $ routed to int2
.ends bias
