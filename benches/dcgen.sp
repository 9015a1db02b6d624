duntone dcgen: evenly spread patterns into the DC level generator, levels, ripple, settling and noise

* SUPPLY AND REFERENCES
vdda vdda 0 {vdd}
.include benches/references.spice

* PATTERNS
* Bits of 250 ns, bit m from -125 ns + m x 250 ns, so that t = 0 falls in the middle of a zero
* and the ladder can start at its mean. Each source is one pattern's run of pulses and rests at
* 0 V outside it, and the sources are stacked. Widths are 1 ns short because the 1 ns edges put
* the 50 % points exactly on the bit grid.
*   bits     0 to 2047    k = 512, 01 repeated
*   bits  2048 to 4095    k = 511, two periods
*   bits  4096 to 7519    k = 256, 0001 repeated
*   bits  7520 to 11359   k = 768, 0111 repeated
v512 p1 0 dc 0 ac 1 pulse(0 {vddd} 124.5n 1n 1n 249n 500n 1024)
v511a p2 p1 pulse(0 {vddd} 512.3745u 1n 1n 249n 500n 255)
v511b p3 p2 pulse(0 {vddd} 640.1245u 1n 1n 249n 500n 256)
v511c p4 p3 pulse(0 {vddd} 768.3745u 1n 1n 249n 500n 255)
v511d p5 p4 pulse(0 {vddd} 896.1245u 1n 1n 249n 500n 256)
v256 p6 p5 pulse(0 {vddd} 1024.6245u 1n 1n 249n 1u 856)
v768 p7 p6 pulse(0 {vddd} 1880.1245u 1n 1n 749n 1u 960)

* DCBIT FROM THE LOGIC
* The retiming flop and its wire, about 500 ohm and 50 fF
rbit p7 dcbit 500
cbit dcbit 0 50f

* DEVICE UNDER TEST
* cvdc is the comparator's VDC sampling capacitor with its switch, which the ladder holds.
xdut vdda 0 dcbit vrefp vrefn vdc dcgen
cvdc vdc 0 100f

* START
* Both ladder nodes start at the ideal level of k = 512, with the pattern half-way through a
* zero bit, where the first stage passes its mean. The first 256 us are not measured.
.ic v(xdut.mid)=0.9 v(vdc)=0.9

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* NOISE OF THE LADDER
* With DCBIT low, the NMOS holds the ladder at VREFN. ngspice drops the kit's isnoisy=0, so the
* resistors make their thermal noise.
op
noise v(vdc) v512 dec 20 1 1meg
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv

* PATTERNS
save v(vdc) v(dcbit) i(vrefp) i(vrefn)
tran 50n 2840u 0 25n
let qp = integ(i(vrefp))
let qn = integ(i(vrefn))
linearize v(vdc) v(dcbit) qp qn
wrdata dcgen.txt v(vdc) v(dcbit) qp qn
.endc
.end
