# Loop gain flattening near unity with light loads

**Symptom.** With a 3.6 kohm nulling resistor, ota2's loop gain in the loop bench stayed between
1.0 and 1.3 from 30 to 90 MHz, and the bench reported a crossover at 87 MHz with 121 degrees, at the
edge of its tones. An AC model of int2 in P1 at tt showed the true crossover at 211 MHz with about 56
degrees, and at ss_cold two crossings (95 and 184 MHz).

**Cause.** int2's OTA drives only the C_B bottom plates and the RC pole, so its output pole lies
far above the nulling zero. Above the zero the Miller path looks resistive and the gain stops
falling.

**Fix.**
- Nulling resistor reduced to about 2.6 kohm with the Miller capacitor at 22 units. The AC model
  then gives one crossover for int2 at every corner (32 MHz, 118 degrees at tt) and 70 to 73
  degrees for int1 in P1.
- The loop bench's tones now reach 250 MHz, and the margin is the lowest over every unity crossing.
