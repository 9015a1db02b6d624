# Comparator decisions that follow the previous one

## Symptom
In the first cmp runs at tt (reltol 1e-5, level 0.5 V) the trip search ended where the last
decisions all had one sign, and in the test the +0.3 mV decisions after a 0 and the -0.3 mV
decisions after a 1 came out as the previous decision. The islands' difference as the latch fired
moved by the 0.28 mV that 0.6 mV of AIN gives them, so the sampling was right and the latch was
not. The same runs showed VDC 0.3 mV higher in the cycles where AIN stood at 1.3 V than where it
stood at 0.5 to 0.9 V.

## Cause
Two things depended on the history. The StrongARM outputs drove the NAND gates of the SR latch
directly, and the input capacitance of a NAND gate depends on its other input and its output,
which hold the previous decision, so the two outputs regenerated into unequal loads. The tail
node x floated while the inputs tracked and was pulled up through whichever input device had the
highest gate, so the gate charge that each island held at STROBE depended on AIN and on the last
decision, and the gates of C and D took that charge from VDC.

## Fix
An inverter on each StrongARM output ahead of a NOR latch, so that both outputs see the same
load whatever the last decision was, and a PMOS that holds x at VDDA while the latch is reset, so
that the input devices are off and alike while the islands track. Both changes went in together,
so which of them removed the latch's memory was not separated. With them, the 0.5 V level at tt
and ss_cold decided all nine test decisions right, the islands' difference at the trip point
read 0.01 to 0.05 mV, and VDC no longer moved with AIN.
