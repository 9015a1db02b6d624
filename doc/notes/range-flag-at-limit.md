# Range flag raised at an accepted amplitude

## Symptom
The model bench runs a tone at 0.54 of full scale, the largest amplitude that configure()
accepts, and the RTL raised out_of_range there (range_flag = 1 in the model bench at tt, before
this fix). The flag and the accepted range disagreed at their common limit.

## Cause
The flag's threshold sat at exactly 0.54 of full scale on |x1|. x1 carries the modulator's noise
on top of the tone, so a tone of 0.54 takes x1 to 0.5408 of full scale at the product frequency
(integer model, 32 starting phases of 131072 clocks each).

## Fix
The flag now rises when |x1| passes 0.56 of full scale (word 4810363371), and configure() still
stops at 0.54. int2's amplifier keeps 70 dB up to 1.3515 V at ss_hot, which is 0.567 of full
scale, so the flag still rises before V2 leaves that range. The model bench now prints
range_flag = 0 at 0.54, and the rtl bench checks 0.54 for no flag, 0.58 for the range flag
alone, and the threshold word plus and minus one on both signs.

The noise on x1 grows with f0/fclk, and above about fclk/80 a tone of 0.54 can pass 0.56.
configure() now runs each setting through the integer model and refuses any whose x1 comes
within 0.005 of full scale of the flag, along with the other bounds in the logic's configuration
limits (`v1-oxide-limit.md`). The rtl bench now checks for no flag at the largest amplitude that
configure() accepts at 80 kHz (0.51 of full scale with shift 5), where x1's noise comes closest
to the flag, in place of 0.54 at the product frequency.
