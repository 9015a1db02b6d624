# Systematic offset at V2

## Figure
At density 1/2 the chain holds V2 within 0.2 mV of VCM once it has settled. The 1% DC row
allows 4.1 mV at V2 for every error together, so no fix is needed.

| offset from VCM over clocks 584 to 600 | value |
|---|---|
| V2 averaged over whole clocks | -0.19 mV |
| V2 late in P2, after the spike from int1's feedback units | -0.12 mV |
| V2 change against clocks 504 to 520 | -0.016 uV |
| OUT averaged over whole clocks | -0.18 mV |
| sample held by the converter | -0.71 mV |

The run is `signoff sim benches/recorded.toml v2_offset --corner tt` (schematic, one chain with
the converter's load and the bench references of the dc bench). The sample that the converter
holds reads 0.5 mV below the average of OUT, and the dc row judges that sample.

The bitstream is 10 repeated, with its bits moving 20 ns into P2. This is the pattern of the
earlier run, so the two compare directly. It also switches DL from one reference to the other in
every P1, which is the DAC's worst case for charge left from the previous bit, and its fclk/2
ripple cancels over any two clocks. 1100 repeated would halve the switching and move the ripple
to fclk/4, where the converter's samples would see a fixed part of it.

## Earlier figure
This note gave 5.6 mV above VCM after 60 us (9.0 mV after 40 us) from the offset_cds bench and
put it down to charge from the switches on int1's summing node. That bench fed one 10 uA reference
to four chains, so every OTA ran on a quarter of its bias, and the figure belongs to the bench.
offset-cds-bench describes the mended bench. Its offset-free chain now reads 0.11 mV below VCM
after 80 us.
