# bsw nodes above the supply

## Symptom
With the switch closed at ss_cold (1.62 V, -40 C, A = 1.35 V), the node between the two
gate-discharge NMOS devices (`mid` inside `bsw`) rose to 1.93 V, so the lower device saw 0.3 V
more than VDDA across drain and source. At ff, 1.98 V and -40 C the turn-off edge also pulled
the gate to -0.18 V and lifted `ctrl` to 2.09 V for about 1 ns (schematic, transients of `bsw`
after a supply ramp, one switch passing 1.35 V).

## Cause
`mid` floats while the switch is on. The upper device has its gate at VDDA and its drain on the
boosted gate near 2.9 V, and its drain-induced leakage charges `mid` past VDDA - Vt. At turn-off
the bottom plate was discharged as fast as the gate, and its edge coupled the gate below ground.

## Fix
A PMOS (`xmgp`, gate on the inverted clock) holds `mid` at VDDA while the switch is on, and the
bottom-plate reset device (`xmcb`) is minimum width, so the gate discharges first. In the same
runs `mid` now peaks at 1.63 V at ss_cold, and at ff, 1.98 V, -40 C no pair of terminals sees
more than VDDA + 0.11 V, for about 0.1 ns at the turn-on edge.
