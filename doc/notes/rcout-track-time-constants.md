# RC pole too slow for one track at high passives

## Symptom
rcout's budget is six time constants within the converter's 500 ns track. `benches/rcout.sp`
(schematic, `benches/crossings.toml`) holds V2 at 1.3 V, resets the 2 pF to VCM and reads the
time constant from the held error at two instants of the track.

| corner | res, cap | tau (ns) | time constants in 500 ns |
|---|---|---|---|
| tt, ss_cold_typ | typical | 77.3 to 80.2 | 6.23 to 6.47 |
| ff_hot, ff_hot_low, ff_cold_high, ss_hot_rclow | low | 58.7 to 63.7 | 7.85 to 8.52 |
| ss_cold | high | 100.2 | 4.99 |
| ff_cold_rchigh (1.98 V, -40 C) | high | 102.2 | 4.89 |
| ss_hot | high | 108.8 | 4.60 |

Every corner with high passives misses, the locked ss_cold and ss_hot included.

## Cause
The time constant is R (10 pF + 2 pF), and R = 6.6 kohm leaves only 6.2 time constants at tt.
res_high_po and the MIM capacitance at their high corner, and the resistor's positive temperature
coefficient at 125 C, raise it by 36%. The reset charge kicks OUT by (V2 - VCM) x 2/12, about
67 mV at the tone's peak, and 4.6 time constants leave about 1% of it (0.7 mV, 0.17% of the
swing) in the held sample. dc_level and the tone rows still pass, because this error is small
against their 1% and 2%.

## Proposed fix
- Shorten rcout's resistor from l = 19.1 to l = 14.2 (w = 1), about 5.0 kohm at 27 C. With that
  copy of rcout the bench gives 82.6 ns (6.05 time constants) at ss_hot and 61.0 ns (8.2) at tt.
- The pole moves from about 2.0 to 2.6 MHz with the 2 pF in track, so the 4 MHz clock
  feedthrough at OUT grows by about 1.2 times. That item is already open (8 to 12 mV peak to
  peak against 2 mV) and needs its own fix in any case. The pole's gain at the tone changes by
  about 5e-6.
- R_OUT in `python/duntone/design.py`, which the tone prediction uses, must follow (5.0e3).
- The rcout bench costs about 2 s a corner, so track_taus (at least 6) can become a row of a
  project configuration at the four locked corners.
