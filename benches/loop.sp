duntone loop: loop gain of each OTA inside its switched-capacitor loop, both phases
.include circuits/chain.spice
.include benches/adc_load.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.include benches/references.spice

* CLOCK
* Eight clocks charge the boost capacitors. The clock then holds high (P2) for 2.5 us and low
* (P1) for 2.5 us while the tones run.
vclk clk_source 0 pwl(0 0 10n 0 12n {vdd} 135n {vdd} 137n 0 260n 0 262n {vdd} 385n {vdd} 387n 0 510n 0 512n {vdd} 635n {vdd} 637n 0 760n 0 762n {vdd} 885n {vdd} 887n 0 1010n 0 1012n {vdd} 1135n {vdd} 1137n 0 1260n 0 1262n {vdd} 1385n {vdd} 1387n 0 1510n 0 1512n {vdd} 1635n {vdd} 1637n 0 1760n 0 1762n {vdd} 1885n {vdd} 1887n 0 2010n 0 2012n {vdd} 4510n {vdd} 4512n 0)
rclk clk_source clk 50

* BITSTREAM
* Alternate bits keep V1 and V2 near VCM. They change 20 ns into P2.
vbit bit_source 0 pwl(0 0 30n 0 31n {vddd} 280n {vddd} 281n 0 530n 0 531n {vddd} 780n {vddd} 781n 0 1030n 0 1031n {vddd} 1280n {vddd} 1281n 0 1530n 0 1531n {vddd} 1780n {vddd} 1781n 0)
rbit bit_source bitin 50
cckl ckl 0 20f

* ADC LOAD
* Held in track, so the 2 pF stays on OUT and nothing switches during the tones.
vtrack track 0 {vdd}
vtrackb trackb 0 0
vreset reset 0 0
vresetb resetb 0 {vdd}

* START
* Nothing holds V2 at DC until the loop has run for tens of microseconds, so the integrators
* start from VCM.
.ic v(xdut.v1)=0.9 v(xdut.v2)=0.9 v(out)=0.9 v(xdut.xint1.s)=0.9 v(xdut.xint1.y)=0.9 v(xdut.xint2.s2)=0.9

* DEVICE UNDER TEST
xdut vdda vddd 0 clk iref vrefp vrefn vcm bitin ckl out chain
xadc out adc vcm track trackb reset resetb 0 vdda adc_load

* INJECTION
* Tones of 0.5 mV across each amplifier's gate resistor, in series with its inverting input.
* The two sets sit on interleaved 0.5 MHz bins, so each loop is read at its own tones.
vtone1_1 xdut.xint1.si tone1_1 sin(0 0.5m 2.0meg 1.9u 0 0)
vtone1_2 tone1_1 tone1_2 sin(0 0.5m 4.0meg 1.9u 0 137)
vtone1_3 tone1_2 tone1_3 sin(0 0.5m 6.0meg 1.9u 0 274)
vtone1_4 tone1_3 tone1_4 sin(0 0.5m 8.0meg 1.9u 0 51)
vtone1_5 tone1_4 tone1_5 sin(0 0.5m 10.0meg 1.9u 0 188)
vtone1_6 tone1_5 tone1_6 sin(0 0.5m 13.0meg 1.9u 0 325)
vtone1_7 tone1_6 tone1_7 sin(0 0.5m 16.0meg 1.9u 0 102)
vtone1_8 tone1_7 tone1_8 sin(0 0.5m 20.0meg 1.9u 0 239)
vtone1_9 tone1_8 tone1_9 sin(0 0.5m 25.0meg 1.9u 0 16)
vtone1_10 tone1_9 tone1_10 sin(0 0.5m 30.0meg 1.9u 0 153)
vtone1_11 tone1_10 tone1_11 sin(0 0.5m 36.0meg 1.9u 0 290)
vtone1_12 tone1_11 tone1_12 sin(0 0.5m 43.0meg 1.9u 0 67)
vtone1_13 tone1_12 tone1_13 sin(0 0.5m 50.0meg 1.9u 0 204)
vtone1_14 tone1_13 tone1_14 sin(0 0.5m 60.0meg 1.9u 0 341)
vtone1_15 tone1_14 tone1_15 sin(0 0.5m 75.0meg 1.9u 0 118)
vtone1_16 tone1_15 tone1_16 sin(0 0.5m 90.0meg 1.9u 0 255)
vtone1_17 tone1_16 tone1_17 sin(0 0.5m 110.0meg 1.9u 0 32)
vtone1_18 tone1_17 tone1_18 sin(0 0.5m 130.0meg 1.9u 0 169)
vtone1_19 tone1_18 tone1_19 sin(0 0.5m 160.0meg 1.9u 0 306)
vtone1_20 tone1_19 tone1_20 sin(0 0.5m 200.0meg 1.9u 0 83)
vtone1_21 tone1_20 xdut.xint1.s sin(0 0.5m 250.0meg 1.9u 0 220)
vtone2_1 xdut.xint2.si tone2_1 sin(0 0.5m 2.5meg 1.9u 0 0)
vtone2_2 tone2_1 tone2_2 sin(0 0.5m 4.5meg 1.9u 0 137)
vtone2_3 tone2_2 tone2_3 sin(0 0.5m 6.5meg 1.9u 0 274)
vtone2_4 tone2_3 tone2_4 sin(0 0.5m 8.5meg 1.9u 0 51)
vtone2_5 tone2_4 tone2_5 sin(0 0.5m 10.5meg 1.9u 0 188)
vtone2_6 tone2_5 tone2_6 sin(0 0.5m 13.5meg 1.9u 0 325)
vtone2_7 tone2_6 tone2_7 sin(0 0.5m 16.5meg 1.9u 0 102)
vtone2_8 tone2_7 tone2_8 sin(0 0.5m 20.5meg 1.9u 0 239)
vtone2_9 tone2_8 tone2_9 sin(0 0.5m 25.5meg 1.9u 0 16)
vtone2_10 tone2_9 tone2_10 sin(0 0.5m 30.5meg 1.9u 0 153)
vtone2_11 tone2_10 tone2_11 sin(0 0.5m 36.5meg 1.9u 0 290)
vtone2_12 tone2_11 tone2_12 sin(0 0.5m 43.5meg 1.9u 0 67)
vtone2_13 tone2_12 tone2_13 sin(0 0.5m 50.5meg 1.9u 0 204)
vtone2_14 tone2_13 tone2_14 sin(0 0.5m 60.5meg 1.9u 0 341)
vtone2_15 tone2_14 tone2_15 sin(0 0.5m 75.5meg 1.9u 0 118)
vtone2_16 tone2_15 tone2_16 sin(0 0.5m 90.5meg 1.9u 0 255)
vtone2_17 tone2_16 tone2_17 sin(0 0.5m 110.5meg 1.9u 0 32)
vtone2_18 tone2_17 tone2_18 sin(0 0.5m 130.5meg 1.9u 0 169)
vtone2_19 tone2_18 tone2_19 sin(0 0.5m 160.5meg 1.9u 0 306)
vtone2_20 tone2_19 tone2_20 sin(0 0.5m 200.5meg 1.9u 0 83)
vtone2_21 tone2_20 xdut.xint2.s2 sin(0 0.5m 250.5meg 1.9u 0 220)

.save v(xdut.p1) v(xdut.p2) v(xdut.xint1.s) v(xdut.xint1.si) v(xdut.xint2.s2) v(xdut.xint2.si)
.tran 0.1n 7.01u 0 0.2n

.control
run
wrdata loop.txt v(xdut.p1) v(xdut.p2) v(xdut.xint1.s) v(xdut.xint1.si) v(xdut.xint2.s2) v(xdut.xint2.si)
.endc
.end
