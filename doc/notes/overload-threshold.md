# Overload threshold of the modulator

With the overload flag set at |u| > 6 (u is the quantiser input), the product tone and the
published example both raised the flag although their SNDR and frequency were right. The error
feedback form of the second-order modulator carries the shaped error at its quantiser input, so
|u| reaches 8.2 at half of full scale and 8.9 at 0.54 in the integer model (131072 samples). The
loop stays stable up to 0.58 (|u| at most 9.1) and first passes 10 at 0.62, after which its SNDR
falls. The flag is now raised at |u| > 10, which is also where the error register saturates.
