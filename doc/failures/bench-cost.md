# Bench cost: what set the step, and what did not help

The benches' ngspice runs now print the solver's own counts (`rusage all` at the end of every deck), and each bench prints a note on its longest run. Read by hand on the working tree (extracted core, tt and slow_cold), three things set the cost of a run.

| What | Seen in | Fix |
|---|---|---|
| Sparse 1.3 ordered the matrix with 25,279 fill-ins at −40 °C against 6,067 at 125 °C, and its factorisation took 193 of the 386 s of a tc point at −40 °C (tt) | `Circuit fill-in non-zeroes` and `Matrix factor time` of the tc runs | KLU: the same point took 143 s with 7,714 fill-ins, VREF the same to 0.1 µV; `pivrel=1e-5` left the fill-in at 25,583, and `pivtol=1e-22` took it to 5,708 and the run to 181 s |
| Digital edges: the level shifters, the comparators and the units resolve in nanoseconds, about 800 time points while AVDD ramps, 300 at EN's edge and 700 where the start-up's peak flips the word and the units follow it | time points in 0.1 µs bins of a tc point at 27 °C, and the nodes with the largest dV/dt in each busy bin | the tc runs hold the units off until 30 µs, as the controller's hold-off does; the start-up's peak itself is gone with the reworked start-up |
| The 1 MHz clock: a whole-macro run of 70 µs took 8,710 time points against 4,986 for the same part without the clock | the tc point at 125 °C, tt, with and without the controller | none yet |

What did not work:
- A tc point started from the node voltages of its neighbour (`.nodeset` from `wrnodev` at the previous temperature, supplies and EN already up): the operating point went to NaN at 94 °C from 45 °C (tt), and with gmin 1e-15 and more iterations both gmin and source stepping failed. Started with `uic` from the same voltages, the npn Q1 stopped the run with a timestep too small at 5 µs, because the devices' internal nodes started at 0 V.
- `trtol=20`: 30 % fewer time points at 27 °C, but at −40 °C the npn Q1 stopped the run with a timestep too small at 6.9 µs.
- `chgtol=1e-14`: the same stop at 7.0 µs at 27 °C.
- AVDD and DVDD up from time zero with EN low: the npn Q1 stopped the run at its first time point.
- A slower supply ramp (2 µs): as many time points during the ramp.

Two failures of the short tc runs themselves, both at tt on the core of 175cb0c:
- With the word mapped to the units from the start, the units followed the word while VREF came down from its start-up peak, and at −34 °C unit 1 never came on: 0.999197 V against 0.999385 V for the whole macro, whose controller sets the units only after its hold-off. The short run now releases the units at 30 µs, and read 0.999379 V there.
- A run that stopped on VREF alone stopped at 65 µs at 94 °C while unit 6 had switched off at 57 µs, because the comparators near their threshold decide slowly. The run now also waits until no unit has switched for 10 µs.
- At 120 °C the npn Q1 stopped the solver just after the units' release, with a 10 ns edge at 30, 33 and 36 µs alike and with Sparse as with KLU. A 100 ns edge passed, and a run that stops there is made again with a later release.
