.subckt bswc VDDA VSS CK R A B

* The comparator's input switch: bswr with a minimum switch and its boost divided down to about
* 0.74 VDDA above R. A full VDDA of boost above VCM put 2.45 V across the oxide at ff_hot. The
* cell that tracks AIN is lifted from AIN itself, so that its gate stays 0.74 VDDA above the
* channel over the whole range.

* CLOCK INVERTER
xmpi ckb CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ small, drives three gates
xmni ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOOST CAPACITOR
xcb boost bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ one unit, about 100 fF
xcd gate bottom sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3   $ divides the boost, and rides on the bottom plate so that the ratio is of two MIMs
xmcb bottom ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ slow, so the gate discharges first and neither node overshoots
xmct VDDA gate boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ well on the boost node, off when the gate is high

* GATE DRIVE
xmtg gate ctrl boost boost sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ passes the boost node to the gate
xmzp ctrl CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmzn ctrl CK bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ starts the turn-on from the discharged plate
xmzg ctrl gate bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ lets ctrl follow the plate above VDDA-Vt
xmin bottom gate R VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lifts the bottom plate to the reference

* GATE DISCHARGE
xmg1 gate VDDA mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ cascode keeps the boosted gate off the lower device
xmg2 mid ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgp mid ckb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds mid at VDDA while on, else leakage lifts it above the supply

* SWITCH
xmsw A gate B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ least channel charge, since A's switch and the others' differ in gate drive; some kilohms settle 200 fF

* WIRE LOADS
Cwg gate VSS 3f
Cwb boost VSS 2f
Cwt bottom VSS 3f
.ends bswc
