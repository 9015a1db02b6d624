# bsw drains charge from a summing node

**Symptom.** A bsw whose two terminals both sit on an isolated charge node (10 pF each
side, no source) pulled both nodes down by about 4 mV a cycle at tt, which is about 80 fC a cycle.
bsw_small loses about the same (74 fC). Placed as the plan's int1 switch between S and X, or as
int2's switch between R2 and S2, that charge is taken from the integrator every cycle. At int2,
which integrates on three units, it would hold V1 about 0.29 V off VCM and V2 about 0.36 V off its
level.

**Cause.** The bootstrap lifts its capacitor's bottom plate from terminal A, so the charge that
drives the switch gate comes from the switched node and goes to VSS when the gate is discharged.
A smaller switch device does not help, since most of the charge drives the boost node itself.

**Fix.**
- int1: C_A stays on S and its bottom plate Y is switched to V1 (bsw clocked by P2E, A on V1). The
  offset-sampling switch between S and V1 also takes its A terminal from V1. No bsw in int1 takes
  its boost charge from S.
- int2: the two switches at R2 are bootstrapped from VCM instead of from the switched node, with a
  small device (0.5/0.15), and are identical so that their channel charges largely cancel.

Measured with build/scratch/bq/bswq.sp (bsw) and bswq_small.sp (bsw_small) at tt: two 10 pF nodes
on A and B, 1.8 V, 4 MHz clock. With A on an ideal source the B side stays within 0.4 mV.
