.subckt dcgen VDDA VSS DCBIT VREFP VREFN VDC

* INPUT INVERTER
* One stage, so that a one on DCBIT puts VREFP on the ladder. Its threshold near VDDA/2 keeps the
* delays of DCBIT's rising and falling edges alike.
xmbp GATE DCBIT VDDA VDDA sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 2.9 times the NMOS, threshold within 90 mV of VDDA/2 at every corner
xmbn GATE DCBIT VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78   $ drives the 0.2 pF of the switch gates

* REFERENCE SWITCHES
* The PMOS sits in its own well on VREFP, so its drive and threshold do not follow VDDA.
xmp SW GATE VREFP VREFP sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58   $ 1.0 kohm at ss_cold and 0.6 kohm at ss_hot with 1.3 V of drive
xmn SW GATE VREFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 0.5 kohm at ss_cold and 0.9 kohm at ss_hot, in the middle of the PMOS's range

* LADDER
* Each stage is 2 Mohm and 10 pF. The first stage loads the second, so the modes are 0.38 and
* 2.62 RC, about 7.9 and 54 us at tt with the resistors' own capacitance.
xr1 SW MID VSS sky130_fd_pr__res_high_po w=0.35 l=2054   $ 2.0 Mohm at 30 C, drawn as a serpentine of the narrowest width for the least sidewall capacitance
xr2 MID VDC VSS sky130_fd_pr__res_high_po w=0.35 l=2054

* FIRST STAGE CAPACITOR
xc1a MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1.0 pF each, ten make 10 pF
xc1b MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1c MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1d MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1e MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1f MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1g MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1h MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1i MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1j MID VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* OUTPUT CAPACITOR
xc2a VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2b VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2c VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2d VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2e VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2f VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2g VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2h VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2i VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2j VDC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* WIRE LOADS
Cwbit DCBIT VSS 10f
Cwgate GATE VSS 5f
Cwsw SW VSS 5f
Cwmid MID VSS 20f
Cwvdc VDC VSS 40f   $ routed to the comparator
.ends dcgen
