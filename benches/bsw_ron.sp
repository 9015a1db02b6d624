bsw on-resistance over the input range
.option num_threads=1

* SUPPLY AND CLOCK
vdda vdda 0 {vdd}
vck ckin 0 pulse(0 {vdd} 10n 2n 2n 121n 250n)
rck ckin ck 50
cwck ck 0 20f

* SWITCHES UNDER TEST
* Each switch carries 15 to 25 uA from its source side A into a resistor returned 50 mV below
* the input. Ron follows from the two terminal voltages and the resistor current, averaged
* late in a high phase. The tight tolerance matters because the drop is a few mV on a 1 V node.
.param rsense=2k dv=0.05
.option reltol=1e-5 abstol=1e-13 vntol=1e-8

.subckt ronpoint vdda ck level=0.9
vin in 0 {level}
rin in a 100
xsw vdda 0 ck a b bsw
rs b ret {rsense}
vret ret 0 {level-dv}
cl b 0 1p
.ends ronpoint

.subckt ronsmall vdda ck level=0.9
vin in 0 {level}
rin in a 100
xsw vdda 0 ck a b bsw_small
rs b ret {rsense}
vret ret 0 {level-dv}
cl b 0 1p
.ends ronsmall

x0p5 vdda ck ronpoint level=0.5
x0p7 vdda ck ronpoint level=0.7
x0p9 vdda ck ronpoint level=0.9
x1p1 vdda ck ronpoint level=1.1
x1p35 vdda ck ronpoint level=1.35
xs0p5 vdda ck ronsmall level=0.5
xs0p9 vdda ck ronsmall level=0.9
xs1p35 vdda ck ronsmall level=1.35

.save v(x0p5.a) v(x0p5.b) v(x0p7.a) v(x0p7.b) v(x0p9.a) v(x0p9.b) v(x1p1.a) v(x1p1.b) v(x1p35.a) v(x1p35.b) v(xs0p5.a) v(xs0p5.b) v(xs0p9.a) v(xs0p9.b) v(xs1p35.a) v(xs1p35.b) v(ck)
.tran 0.5n 1140n

* MEASUREMENTS
* Late in the fifth high phase, after the boost capacitors have charged
.meas tran va_0p5 avg v(x0p5.a) from=1080n to=1120n
.meas tran vb_0p5 avg v(x0p5.b) from=1080n to=1120n
.meas tran va_0p7 avg v(x0p7.a) from=1080n to=1120n
.meas tran vb_0p7 avg v(x0p7.b) from=1080n to=1120n
.meas tran va_0p9 avg v(x0p9.a) from=1080n to=1120n
.meas tran vb_0p9 avg v(x0p9.b) from=1080n to=1120n
.meas tran va_1p1 avg v(x1p1.a) from=1080n to=1120n
.meas tran vb_1p1 avg v(x1p1.b) from=1080n to=1120n
.meas tran va_1p35 avg v(x1p35.a) from=1080n to=1120n
.meas tran vb_1p35 avg v(x1p35.b) from=1080n to=1120n
.meas tran ron_0p5 param='rsense*(va_0p5-vb_0p5)/(vb_0p5-0.5+dv)'
.meas tran ron_0p7 param='rsense*(va_0p7-vb_0p7)/(vb_0p7-0.7+dv)'
.meas tran ron_0p9 param='rsense*(va_0p9-vb_0p9)/(vb_0p9-0.9+dv)'
.meas tran ron_1p1 param='rsense*(va_1p1-vb_1p1)/(vb_1p1-1.1+dv)'
.meas tran ron_1p35 param='rsense*(va_1p35-vb_1p35)/(vb_1p35-1.35+dv)'
.meas tran ron_max param='max(max(max(ron_0p5,ron_0p7),max(ron_0p9,ron_1p1)),ron_1p35)'
.meas tran ron_min param='min(min(min(ron_0p5,ron_0p7),min(ron_0p9,ron_1p1)),ron_1p35)'
.meas tran ron_ratio param='ron_max/ron_min'
.meas tran vas_0p5 avg v(xs0p5.a) from=1080n to=1120n
.meas tran vbs_0p5 avg v(xs0p5.b) from=1080n to=1120n
.meas tran vas_0p9 avg v(xs0p9.a) from=1080n to=1120n
.meas tran vbs_0p9 avg v(xs0p9.b) from=1080n to=1120n
.meas tran vas_1p35 avg v(xs1p35.a) from=1080n to=1120n
.meas tran vbs_1p35 avg v(xs1p35.b) from=1080n to=1120n
.meas tran ron_small_0p5 param='rsense*(vas_0p5-vbs_0p5)/(vbs_0p5-0.5+dv)'
.meas tran ron_small_0p9 param='rsense*(vas_0p9-vbs_0p9)/(vbs_0p9-0.9+dv)'
.meas tran ron_small_1p35 param='rsense*(vas_1p35-vbs_1p35)/(vbs_1p35-1.35+dv)'
.end
