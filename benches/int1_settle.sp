int1 settle: int1 alone, settling after the clock edge that starts P2, largest steps up and down

* SUPPLY AND COMMON MODE
* VCM carries the DAC's 5.4 pF of decoupling, as it does in the chain.
vdda vdda 0 {vdd}
vcm cm 0 0.9
rcm cm vcm 100
cvcm vcm 0 5.4p

* BIAS CURRENT
* The bias block's PMOS output (96/4 at 10 uA) with its drain junction and wire.
iib1 vdda ib1 12.5u
rib1 vdda ib1 5meg
cib1 ib1 0 110f

* CLOCKS
* Edges of clkgen at ss_hot, its slowest corner, at every corner: the phases lag the bench
* clock's crossing by 10.4 ns (P2), 10.6 ns (P2E), 135.4 ns (P1) and 135.6 ns (P1E), with 5.4 ns
* of non-overlap and the early phases falling 3.8 ns ahead. Each line sees the driver's
* resistance and 40 fF of wire.
vclk clk 0 pulse(0 {vdd} 10n 2n 2n 123n 250n)
vp2 p2_source 0 pulse(0 {vdd} 20.9n 1n 1n 118.6n 250n)
rp2 p2_source p2 200
vp2b p2b_source 0 pulse({vdd} 0 20.9n 1n 1n 118.6n 250n)
rp2b p2b_source p2b 200
vp2e p2e_source 0 pulse(0 {vdd} 21.1n 1n 1n 114.6n 250n)
rp2e p2e_source p2e 200
vp2eb p2eb_source 0 pulse({vdd} 0 21.1n 1n 1n 114.6n 250n)
rp2eb p2eb_source p2eb 200
vp1 p1_source 0 pulse(0 {vdd} 145.9n 1n 1n 118.6n 250n)
rp1 p1_source p1 200
vp1b p1b_source 0 pulse({vdd} 0 145.9n 1n 1n 118.6n 250n)
rp1b p1b_source p1b 200
vp1e p1e_source 0 pulse(0 {vdd} 146.1n 1n 1n 114.6n 250n)
rp1e p1e_source p1e 200
vp1eb p1eb_source 0 pulse({vdd} 0 146.1n 1n 1n 114.6n 250n)
rp1eb p1eb_source p1eb 200
cwp1 p1 0 40f
cwp1b p1b 0 40f
cwp1e p1e 0 40f
cwp1eb p1eb 0 40f
cwp2 p2 0 40f
cwp2b p2b 0 40f
cwp2e p2e 0 40f
cwp2eb p2eb 0 40f

* DAC PLATE
* DL is at VREFP (bit 1) or VREFN (bit 0) from each P1 to the next P2, and at VCM in P2, through
* the DAC's 250 ohm switches. Twelve ones then zeros, as the chain's settle bench feeds, built as
* a train of +0.4 V windows and a second train of -0.8 V that starts at the thirteenth P1.
vdlcm dl_cm 0 0.9
vdlone dl_one dl_cm pulse(0 0.4 145.9n 1n 1n 124n 250n)
vdlzero dl_source dl_one pulse(0 -0.8 3145.9n 1n 1n 124n 250n)
rdl dl_source dl 250
cwdl dl 0 30f

* SECOND INTEGRATOR
* V2 held at VCM through the output resistance of ota2 (about 1/gm of its output device while
* its Miller capacitor is closed), with the bottom plates and wire on V2. V1 carries C_in2.
vv2 v2_source 0 0.9
rv2 v2_source v2 600
cv2 v2 0 280f
cin2 v1 0 330f

* START
.ic v(v1)=0.9 v(xdut.s)=0.9 v(xdut.y)=0.9

* DEVICE UNDER TEST
xdut vdda 0 ib1 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dl v2 v1 int1

.save v(clk) v(p1e) v(p2) v(p2e) v(v1)
.tran 0.25n 8.51u 0 0.5n

.control
run
wrdata settle.txt v(clk) v(p1e) v(p2) v(p2e) v(v1)
.endc
.end
