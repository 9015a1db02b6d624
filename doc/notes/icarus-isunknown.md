# Icarus $isunknown on a concatenation

The first reset test counted every sample as unknown (8218 of 8218) although all four outputs
printed as 0 or 1. Icarus Verilog 13.0 returns 1 from `$isunknown({a, b})` when both bits are
known, while `$isunknown(a)` on one signal is right. The reset testbench now tests the XOR
reduction of the outputs against `1'bx`, which is unknown whenever any bit is x or z. A copy of the
RTL with two flags left out of reset then gave 4219 unknown samples, and the clean RTL gives 0.
