duntone dcgen: patterns of 256 runs into the DC level generator, levels, ripple, settling and noise

* SUPPLY AND REFERENCES
vdda vdda 0 {vdd}
.include benches/references.spice

* PATTERNS
* Bits of 250 ns, bit m from -125 ns + m x 250 ns, so that t = 0 falls in the middle of bit 0.
* The source and the start of the ladder are written from the level sequence in benches/dcgen.py:
*   k = 512 for 2 periods of 1024 bits, 511 for 2, 256 for 4, 768 for 4, 682 for 4
.include benches/dcgen_dcbit.spice

* DCBIT FROM THE LOGIC
* The retiming flop and its wire, about 500 ohm and 50 fF
rbit pattern dcbit 500
cbit dcbit 0 50f

* DEVICE UNDER TEST
* cvdc is the comparator's VDC sampling capacitor with its switch, which the ladder holds.
xdut vdda 0 dcbit vrefp vrefn vdc dcgen
cvdc vdc 0 100f

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* NOISE OF THE LADDER
* With DCBIT low, the NMOS holds the ladder at VREFN. ngspice drops the kit's isnoisy=0, so the
* resistors make their thermal noise.
op
noise v(vdc) vbit dec 20 1 1meg
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv

* PATTERNS
save v(vdc) v(dcbit) i(vrefp) i(vrefn)
tran 50n 4096u 0 25n
let qp = integ(i(vrefp))
let qn = integ(i(vrefn))
linearize v(vdc) v(dcbit) qp qn
wrdata dcgen.txt v(vdc) v(dcbit) qp qn
.endc
.end
