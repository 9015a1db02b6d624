clkgen phase timing, supply current and start-up
.option num_threads=1

* SUPPLY RAMP AND CLOCK
.param half={vdd/2}
vdda vdda 0 pwl(0 0 1u {vdd})
vdds vdds 0 pwl(0 0 1u {vdd})
vck ckin 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rck ckin ck 50

xdut vdda 0 ck p1 p1b p1e p1eb p2 p2b p2e p2eb ckl clkgen

* PHASE LOADS
* Two real switches on each true phase, and 0.4 pF on every line for the other switch clocks
* and the wire.
vcm cmin 0 0.9
rcm cmin cm 100
xs1a vdds 0 p1 cm s1a bsw
xs1b vdds 0 p1 cm s1b bsw
xs2a vdds 0 p2 cm s2a bsw
xs2b vdds 0 p2 cm s2b bsw
xs1ea vdds 0 p1e cm s1ea bsw
xs1eb vdds 0 p1e cm s1eb bsw
xs2ea vdds 0 p2e cm s2ea bsw
xs2eb vdds 0 p2e cm s2eb bsw
cs1a s1a 0 1p
cs1b s1b 0 1p
cs2a s2a 0 1p
cs2b s2b 0 1p
cs1ea s1ea 0 1p
cs1eb s1eb 0 1p
cs2ea s2ea 0 1p
cs2eb s2eb 0 1p
cl1 p1 0 0.4p
cl1b p1b 0 0.4p
cl1e p1e 0 0.4p
cl1eb p1eb 0 0.4p
cl2 p2 0 0.4p
cl2b p2b 0 0.4p
cl2e p2e 0 0.4p
cl2eb p2eb 0 0.4p
clkl ckl 0 50f

.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(ckl) v(ck) i(vdda)
.tran 0.1n 3.1u

* EDGES IN ONE PERIOD AFTER THE RAMP
.meas tran tp2r when v(p2)=half rise=1 td=1990n
.meas tran tp2er when v(p2e)=half rise=1 td=1990n
.meas tran tcklr when v(ckl)=half rise=1 td=1990n
.meas tran tp2bf when v(p2b)=half fall=1 td=1990n
.meas tran tp2ebf when v(p2eb)=half fall=1 td=1990n
.meas tran tp2ef when v(p2e)=half fall=1 td=2050n
.meas tran tp2f when v(p2)=half fall=1 td=2050n
.meas tran tcklf when v(ckl)=half fall=1 td=2050n
.meas tran tp2br when v(p2b)=half rise=1 td=2050n
.meas tran tp2ebr when v(p2eb)=half rise=1 td=2050n
.meas tran tp1r when v(p1)=half rise=1 td=2050n
.meas tran tp1er when v(p1e)=half rise=1 td=2050n
.meas tran tp1bf when v(p1b)=half fall=1 td=2050n
.meas tran tp1ebf when v(p1eb)=half fall=1 td=2050n
.meas tran tp1ef when v(p1e)=half fall=1 td=2180n
.meas tran tp1f when v(p1)=half fall=1 td=2180n
.meas tran tp1br when v(p1b)=half rise=1 td=2180n
.meas tran tp1ebr when v(p1eb)=half rise=1 td=2180n
.meas tran tp2r2 when v(p2)=half rise=1 td=2180n

* FIGURES
.meas tran nonoverlap_min_ns param='1e9*min(tp1r-tp2f, tp2r2-tp1f)'
.meas tran nonoverlap_max_ns param='1e9*max(tp1r-tp2f, tp2r2-tp1f)'
.meas tran early_lead_min_ns param='1e9*min(tp2f-tp2ef, tp1f-tp1ef)'
.meas tran early_lag_min_ns param='1e9*min(tp2er-tp2r, tp1er-tp1r)'
.meas tran phase_min_ns param='1e9*min(min(tp2f-tp2r, tp1f-tp1r), min(tp2ef-tp2er, tp1ef-tp1er))'
.meas tran ckl_delay_ns param='1e9*(tcklr-tp2r)'
.meas tran ckl_fall_lead_ns param='1e9*(tp1r-tcklf)'
.meas tran ckl_high_ns param='1e9*(tcklf-tcklr)'
.meas tran skew_p2_ns param='1e9*max(abs(tp2bf-tp2r), abs(tp2br-tp2f))'
.meas tran skew_p2e_ns param='1e9*max(abs(tp2ebf-tp2er), abs(tp2ebr-tp2ef))'
.meas tran skew_p1_ns param='1e9*max(abs(tp1bf-tp1r), abs(tp1br-tp1f))'
.meas tran skew_p1e_ns param='1e9*max(abs(tp1ebf-tp1er), abs(tp1ebr-tp1ef))'
.meas tran skew_max_ns param='max(max(skew_p2_ns, skew_p2e_ns), max(skew_p1_ns, skew_p1e_ns))'
.meas tran iavg_ua avg par('-1e6*i(vdda)') from=2100n to=3100n
.end
