.subckt cmp VDDA VSS IB3 VCM AIN VDC STROBE CMP

* Each side holds two equal islands. A tracks AIN and B tracks VCM, C and D both track VDC. At
* STROBE the switches open and each pair of islands is joined, which halves AIN's deviation from
* VCM, and a step on the bottom plates then lifts all four islands alike into the NMOS pair's
* common mode. The islands float from the end of one track to the start of the next, so VDC gets
* back in each cycle what it gave, and AIN supplies only the change between samples and half of
* A's distance from VCM.

* STROBE TIMING
* On STROBE trk opens the input switches, one delay later join ties each pair of islands, then
* the step lifts them and latch fires. The falling edges come back in the reverse order, latch
* and the step first, then join, and trk last.
xi1p sb STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ small, the logic drives STROBE
xi1n sb STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p s0 sb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n s0 sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIRST DELAY
xd1p s1b s0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long and weak, 1 to 4 ns into xcd1
xd1n s1b s0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ longer, so that at ff the join is done two delays before the latch fires
xcd1 s1b VSS sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3   $ about 25 fF
xd2p join s1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n join s1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SECOND DELAY
xd3p s2b join VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ as xd1p
xd3n s2b join VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd2 s2b VSS sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xd4p s2 s2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4n s2 s2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* THIRD DELAY
xd5p s3b s2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ as xd1p
xd5n s3b s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd3 s3b VSS sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xd6p s3 s3b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd6n s3 s3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TRACK, NOR OF s0 AND s2
xt1 tmid s0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ two in series, twice the width
xt2 trk s2 tmid VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xt3 trk s0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4 trk s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STEP DRIVE, AND OF s0 AND s2
xs1 stepb s0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2 stepb s2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3 stepb s0 smid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs4 smid s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs5 stepdrive stepb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs6 stepdrive stepb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LATCH CLOCK, AND OF s0 AND s3
xl1 latchb s0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl2 latchb s3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl3 latchb s0 lmid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl4 lmid s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl5 latch latchb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the tail and four reset gates
xl6 latch latchb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT SWITCHES
* A's boost is lifted from AIN, the others' from VCM, so that VDC supplies no boost capacitor's
* bottom plate. A boost lifted from VCM cannot both keep A's switch on at 1.3 V and ss_cold and
* keep its oxide within 1.98 V at 0.5 V and ff.
xsa VDDA VSS trk AIN AIN A bswc
xsb VDDA VSS trk VCM VCM B bswc
xsc VDDA VSS trk VCM VDC C bswc
xsd VDDA VSS trk VCM VDC D bswc

* JOIN SWITCHES
xjp VDDA VSS join VCM A B bswj   $ one on each side, so all four islands carry alike
xjn VDDA VSS join VCM C D bswj

* ISLAND CAPACITORS
* The ratio of one half rests on A and B being equal, and C and D mirror them so that the step,
* the switches' charge and the pair's gates land alike on both sides. All four bottom plates sit
* on step, so an island follows the step by its capacitor against its few fF of wiring, switches
* and gates, and the two sides' shares differ by a fraction of a percent of the step.
xca A step sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8   $ about 200 fF, so the pair's gates can be large enough for the offset
xcb B step sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcc C step sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcd D step sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* STEP
* step is held at VSS while the inputs track and floats from STROBE on. Its driver then lifts it
* through xcx, and the islands rise by about 0.22 V into the pair's common mode.
xcx step stepdrive sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2   $ about 38 fF, scaled with the islands
xmclamp step trk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds step at VSS while the inputs track

* BIAS
* IB3 is sunk here. The tail mirror caps the current of a decision.
xmb IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA diode, as the OTA's
xmt tail IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 40 uA at most into the pair

* STRONGARM LATCH
* Each side's input device is split over its two islands, so that A and B (and C and D) carry the
* same gate.
xm0 x latch tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fires the latch
xm1a dp A x VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 72 um2 a side, where its gate capacitance matches the islands' and the offset is least
xm1b dp B x VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2a dn C x VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2b dn D x VSS sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3 outn outp dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ regeneration, after the pair's gain
xm4 outp outn dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 outn outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 outp outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 outn latch VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ reset, every node back to VDDA within the track
xr2 outp latch VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 dp latch VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 dn latch VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5 x latch VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ x at VDDA keeps the pair off while the islands track

* SR LATCH
* Inverters first, so that both latch outputs see the same load whatever the last decision was.
xb1p sset outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1n sset outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p sreset outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2n sreset outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1 qmid sreset VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xq2 q qb qmid VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xq3 q sreset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq4 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq5 qbmid sset VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xq6 qb q qbmid VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xq7 qb sset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq8 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFER
xo1p cmpb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo1n cmpb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2p CMP cmpb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a logic input and its wire
xo2n CMP cmpb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Cwa A VSS 3f
Cwb B VSS 3f
Cwc C VSS 3f
Cwd D VSS 3f
Cwstep step VSS 8f   $ under four capacitors
Cwtrk trk VSS 10f   $ to four switches and the clamp
Cwjoin join VSS 6f
Cwlatch latch VSS 6f
Cwx x VSS 2f
Cwdp dp VSS 2f
Cwdn dn VSS 2f
Cwoutp outp VSS 2f
Cwoutn outn VSS 2f
Cwcmp CMP VSS 5f
.ends cmp
