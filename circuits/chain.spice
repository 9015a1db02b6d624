.subckt chain VDDA VDDD VSS CLK IREF VREFP VREFN VCM BITIN CKL OUT

* BIAS AND CLOCKS
xbias VDDA VSS IREF IB1 IB2 bias
xclock VDDA VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CKL clkgen

* BITSTREAM INTO THE DAC
xbuffer BITIN VSS VSS VDDD VDDD BIT sky130_fd_sc_hd__buf_2
xdac VDDA VSS BIT P1 P1B P2 P2B VREFP VREFN VCM DL dac

* BIQUAD AND RC POLE
xint1 VDDA VSS IB1 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB DL V2 V1 int1
xint2 VDDA VSS IB2 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB V1 V2 int2
xpole V2 OUT VSS rcout

* WIRES BETWEEN BLOCKS
* Phase lines run past both integrators and the DAC, about 300 um of metal 1 each.
Cwp1 P1 VSS 40f
Cwp1b P1B VSS 40f
Cwp1e P1E VSS 40f
Cwp1eb P1EB VSS 40f
Cwp2 P2 VSS 40f
Cwp2b P2B VSS 40f
Cwp2e P2E VSS 40f
Cwp2eb P2EB VSS 40f
Cwbit BIT VSS 10f
Cwdl DL VSS 15f
Cwv1 V1 VSS 20f
Cwv2 V2 VSS 30f
Cwout OUT VSS 20f
Cwib1 IB1 VSS 15f
Cwib2 IB2 VSS 15f
.ends chain
