.subckt int2 VDDA VSS IB2 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB V1 V2

* AMPLIFIER
* The loop bench breaks the loop across xrg. With the input gate it makes a pole above 1 GHz.
xota VDDA VSS IB2 VCM SI V2 ota2 $ sized for offset, which reaches V2 through int1's C_d
xrg S2 SI VSS sky130_fd_pr__res_high_po w=2 l=0.5 $ about 300 ohm

* INTEGRATING CAPACITOR
xcb1 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C_B, 108 units
xcb2 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb3 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb4 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb5 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb6 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb7 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb8 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb9 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb10 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb11 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb12 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb13 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb14 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb15 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb16 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb17 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb18 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb19 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb20 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb21 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb22 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb23 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb24 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb25 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb26 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb27 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb28 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb29 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb30 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb31 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb32 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb33 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb34 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb35 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb36 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb37 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb38 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb39 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb40 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb41 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb42 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb43 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb44 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb45 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb46 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb47 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb48 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb49 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb50 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb51 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb52 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb53 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb54 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb55 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb56 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb57 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb58 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb59 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb60 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb61 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb62 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb63 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb64 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb65 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb66 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb67 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb68 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb69 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb70 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb71 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb72 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb73 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb74 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb75 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb76 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb77 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb78 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb79 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb80 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb81 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb82 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb83 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb84 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb85 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb86 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb87 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb88 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb89 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb90 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb91 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb92 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb93 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb94 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb95 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb96 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb97 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb98 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb99 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb100 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb101 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb102 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb103 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb104 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb105 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb106 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb107 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcb108 S2 V2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* INPUT SAMPLING
xsl2 VDDA VSS P2 V1 L2 bsw
xsl1 VDDA VSS P1 VCM L2 bsw
xcin1 R2 L2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C_in2, 3 units
xcin2 R2 L2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin3 R2 L2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* SUMMING-NODE SWITCHES
* Both switches at R2 carry the charge packet, so a bsw (which takes its gate charge from its
* input) would drain about 80 fC a cycle from it. These two boost from VCM instead. They are
* identical, so the channel charge that one leaves on R2 in P2E largely cancels what the other
* leaves on S2 in P1E.

* R2 TO VCM IN P2E
xirp ckr P2E VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clock inverter, drives four small gates
xirn ckr P2E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcr topr botr sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ boost, one unit, about 10x the gate load
xrr botr ckr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the bottom plate while off
xtr VDDA gr topr topr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boost node to VDDA while off
xpr gr cr topr topr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boost node to the gate
xcpr cr P2E VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcnr cr P2E botr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts the turn-on from the discharged plate
xcgr cr gr botr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps ctrl on the plate once the gate is up
xlr botr gr VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the plate from VCM, not from the switched node
xdr gr VDDA mr VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ cascode keeps the boosted gate off the lower device
xer mr ckr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhr mr ckr VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode node at VDDA while on
xsr VCM gr R2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2 $ small, the channel charge lands on 3 units
Cwgr gr VSS 3f

* R2 TO S2 IN P1E
xisp cks P1E VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clock inverter, drives four small gates
xisn cks P1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs tops bots sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ boost, one unit, about 10x the gate load
xrs bots cks VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the bottom plate while off
xts VDDA gs tops tops sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boost node to VDDA while off
xps gs cs tops tops sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boost node to the gate
xcps cs P1E VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcns cs P1E bots VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts the turn-on from the discharged plate
xcgs cs gs bots VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps ctrl on the plate once the gate is up
xls bots gs VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the plate from VCM, not from the switched node
xds gs VDDA ms VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ cascode keeps the boosted gate off the lower device
xes ms cks VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhs ms cks VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode node at VDDA while on
xss S2 gs R2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2 $ small, the channel charge lands on 3 units
Cwgs gs VSS 3f

* WIRE LOADS
CwS2 S2 VSS 30f
CwR2 R2 VSS 5f
CwL2 L2 VSS 6f $ bottom plates of C_in2
CwV2 V2 VSS 216f $ bottom plates of C_B, 2 fF a unit
.ends int2
