# Systematic offset at V2

**Symptom.** In the offset_cds bench at tt (schematic, 60 us, density 1/2 so that V2 should sit at
VCM), the chain with offset sampling and no added offset held V2 at 0.9056 V, 5.6 mV above VCM.
A second run of 40 us read 9.0 mV, but V2 had not settled by then. The specification's 1% DC row
allows 4.1 mV at V2 for every error together.

**Cause.** Not yet separated. The 5 mV offset test shows that int1's amplifier offset is cancelled
(0.09 mV at V2), so the remaining error is charge that the switches leave on the summing nodes
each cycle. The likely main term is the offset-sampling bsw (4/0.15) opening at S in P1E, which
leaves a few fC on S. That reaches V2 divided by C_fb (about 0.6 mV per fC). The Y switch leaves
charge of the other sign on C_A, and int2's small switches at R2 add a smaller term.

**Fix.** Open. Candidates are a smaller offset-sampling switch (its resistance sets the P1 loop
pole with 7 pF, so the margin must be checked again), or a half-size dummy on S clocked by P1EB.
