# Bitstream SNDR over 0 to 100 kHz

A brick-wall filter over 0 to 100 kHz on the product bitstream gives only 44.7 dB SNDR in the
integer model (65536 samples), against the 64 dB that the plan expects. A floating-point
recurrence of the same loop gives 44.9 dB, so this is the modulator and not the word lengths. A
second-order NTF at an oversampling ratio of 20 leaves most of its noise between 20 and 100 kHz.
Through the nominal biquad and RC pole (`design.biquad` and `design.rc_pole`) the same record
gives 66.6 dB, which matches the recurrence figure of the design review. The model test therefore
holds the filtered figure to 64 dB and prints the brick-wall figure beside it. The filter model's
SNDR row depends on the biquad's attenuation above 20 kHz as much as on the modulator.
