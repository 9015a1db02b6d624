# Integrators start railed

**Symptom.** In the first biquad run, V2 started at 1.786 V (the rail) and took about 30 us to come
back. In the loop bench, int2's summing node sat at 0.34 V and its loop gain read 0.03.

**Cause.** Nothing sets V2 at DC: C_B has no DC path and the bootstrapped switches are off at the
operating point, so int2's OTA starts open loop. It recovers only through the whole biquad loop.

**Fix.** The settle and loop benches start V1, V2, OUT and the summing nodes at VCM with .ic.
The chain benches that run hundreds of clocks recover without it.
