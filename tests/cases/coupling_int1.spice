* Hand-written stand-in for an extracted int1: two C_dac units, one C_fb unit, one C_A unit.
.subckt int1 VDDA VSS IB1 VCM P1 P1B P1E P1EB P2 P2B P2E P2EB DL V2 V1
X0 s y sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 s DL sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 s DL sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X3 s f sky130_fd_pr__cap_mim_m3_1
+ l=6.92 w=6.92
C0 DL s 12f
C1 s DL 3e-15
C2 y P2E 0.5f
C3 f Y 2.5e-16
C4 y DL 1.2f
C5 s P1E 0.0004p
C6 VSS s 40f
.ends
.subckt other A B
C0 s DL 1p
.ends
