.subckt adc_load OUT ADC VCM TRACK TRACKB RESET RESETB VSS VDDA

* TRACK SWITCH
* Bootstrapped from OUT, the driven side, so that the boost charge never comes out of the held
* sample. TRACKB and RESETB stay in the port list for the decks that drive them.
xtrack VDDA VSS TRACK OUT ADC adc_switch

* RESET TO VCM
xreset VDDA VSS RESET VCM ADC adc_switch

* SAMPLING CAPACITOR
xcs ADC VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* WIRE LOADS
Cwadc ADC VSS 8f
Cwout OUT VSS 5f
.ends adc_load

.subckt adc_switch VDDA VSS CK A B

* The converter's bootstrapped switch: bsw with its boost divided down to about 0.7 VDDA.
* A full VDDA of boost puts 2.09 V across the switch's gate oxide at 1.98 V, because each
* track and each reset closes the switch over terminals up to 0.4 V apart.

* CLOCK INVERTER
xmpi ckb CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ small, drives three gates
xmni ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOOST CAPACITOR
xcb boost bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ one unit, about 100 fF
xcd gate bottom sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3   $ divides the boost, and keeps it constant over A since it rides on the bottom plate
xmcb bottom ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ slow, so the gate discharges first
xmct VDDA gate boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ well on the boost node, off when the gate is high

* GATE DRIVE
xmtg gate ctrl boost boost sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ passes the boost node to the gate
xmzp ctrl CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmzn ctrl CK bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ starts the turn-on from the discharged plate
xmzg ctrl gate bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ lets ctrl follow the plate above VDDA-Vt
xmin bottom gate A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lifts the bottom plate to the input

* GATE DISCHARGE
xmg1 gate VDDA mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ cascode keeps the boosted gate off the lower device
xmg2 mid ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgp mid ckb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds mid at VDDA while on

* SWITCH
xmsw A gate B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, so its channel charge leaves 0.44 mV on the 2 pF at tt where 4 um left 2.0 mV

* WIRE LOADS
Cwg gate VSS 3f
Cwb boost VSS 2f
Cwt bottom VSS 3f
.ends adc_switch
