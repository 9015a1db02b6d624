# OTA margin in int1's offset-sampling phase

**Symptom.** The first loop run at tt gave ota1 a phase margin of 44 degrees in P1, while P2 had
62 degrees.

**Cause.** In P1 the OTA is in unity feedback through the offset-sampling switch, with about 7 pF
of DAC, V2-feedback and damping units on S. The first nulling resistor (about 1 kohm, near 1/gm of
the second stage) left the output pole uncompensated at that load.

**Fix.** The nulling resistor was raised to about 2.6 kohm, so that its zero sits near the output
pole with 5 to 7 pF, and the Miller capacitor went from 16 to 22 units. The loop bench then gives
ota1 65 degrees at ff_hot, its lowest corner. See ota-gain-plateau for why the resistor was not
raised further.
