.subckt dac VDDA VSS BIT P1 P1B P2 P2B VREFP VREFN VCM DL

* BIT GATING
xmna1 selpn BIT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ light load, one bsw clock input
xmna2 selpn P1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna3 selpn BIT nand VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ doubled for the series stack
xmna4 nand P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmip selp selpn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin selp selpn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmno1 nor BIT VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ series pullup drives the 8 um VREFN gate
xmno2 seln P1B nor VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmno3 seln BIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmno4 seln P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* REFERENCE SWITCHES
xswp VDDA VSS selp VREFP DL bsw
xmsn VREFN seln DL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ about 200 ohm at ss_hot with 1.1 V of drive
xswc VDDA VSS P2 VCM DL bsw

* REFERENCE DECOUPLING
* Large single devices here because their mismatch does not matter.
xdp1 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF each, keeps the 3.3 pF kick to about 0.15 V
xdp2 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdp3 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdn1 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdn2 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdn3 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE LOADS
Cwdl DL VSS 15f
Cwselp selp VSS 3f
Cwseln seln VSS 3f
.ends dac
