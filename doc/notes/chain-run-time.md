# Chain runs are slower than the plan's CPU budget

## Symptom
The plan's CI budget holds only if one 800-clock chain run takes about six minutes on one
thread. The first tone run at tt (schematic, `signoff sim ... tone --corner tt`, three other
ngspice runs on the machine) took 1339 s, and a 600-clock dc run took 683 s with nine runs
sharing eight cores. ngspice also printed "XSPICE time is behind vtime" 182 times from the d_cosim
instance in the tone run.

## Cause
A 100-clock chain run without the logic (dc bench cut short) took 97 s with a 2 ns maximum step,
77 s with 20 ns and 62 s with 20 ns and KLU. The same 100 clocks with the logic in d_cosim took
180 s, so the co-simulation costs about as much as the analog chain. Moving the bridge delays from
10 ps to 1 ns changed nothing (173 s). The warnings come from the analog solver stepping back
behind a time that the Verilator model has already reached. The tone amplitude at tt was met, so
no bit was lost, but that has not been compared bit by bit in the chain.

## Fix
The chain decks use KLU (no chain bench runs `.noise`) and a 20 ns maximum step, and the ripple
bench runs 600 clocks instead of 800. The co-simulation cost is open, and CI takes longer than its
30-minute aim because of it.
