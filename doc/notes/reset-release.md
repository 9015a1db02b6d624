# Reset released close to a CKL edge

## Symptom
Every register of the logic was reset by rst directly. A release of rst within a flip-flop's
recovery or removal window of a CKL edge lets some registers step on that edge while others stay
in reset. If x2 misses the first edge, the tone is 3.13 % too large for good (6.25 % if only its
low 28 bits step), and neither flag rises because the loop stays stable.

## Cause
rst was an asynchronous input whose release no timing check covered, while the loop's registers
sit at different distances from it.

## Fix
rst now sets two flip-flops clocked by CKL, and the second drives the reset of every other
register. Assertion is still asynchronous. Release reaches all registers from one flip-flop, on
the edge after it leaves the second stage, and the flow times that path as a recovery check. The
loop takes its first step on the third rising edge after rst falls.

The reset test releases rst at 15 offsets from 60 ns before an edge to 60 ns after it and compares
both the logic and its d_cosim wrapper with the integer model. The RTL before this fix fails it
at every offset (502 to 646 bits off over 600 edges each), and the fixed RTL matches at all 15.

The two extra clocks move the chain's first bit: `python/duntone/chain.py` now gives BIT with two
zeros ahead of the integer model's bits, so the tone bench's read still starts at the reset. The
tone bench at tt (`signoff sim` at 698db5b, int1 extracted, 2000 clocks) reads no bit error, 0.792
Vpp and -67.1 dBc THD. The filter model shifts a frame in only after the same two edges, since
the shift register is held with the loop.
