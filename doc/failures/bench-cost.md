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
- `chgtol=1e-14`: the same stop at 7.0 µs at 27 °C, and on the core of 6eceace on Q2 (or the leakage twin's npn) at 5.5 to 6.2 µs at −40 °C, tt, 3.6 V, with `itl4=100`, `gmin=1e-10`, `method=trap` alike; `chgtol=3e-15` stopped there too.
- AVDD and DVDD up from time zero with EN low: the npn Q1 stopped the run at its first time point.
- A slower supply ramp (2 µs): as many time points during the ramp.

Two failures of the short tc runs themselves, both at tt on the core of 175cb0c:
- With the word mapped to the units from the start, the units followed the word while VREF came down from its start-up peak, and at −34 °C unit 1 never came on: 0.999197 V against 0.999385 V for the whole macro, whose controller sets the units only after its hold-off. The short run now releases the units at 30 µs, and read 0.999379 V there.
- A run that stopped on VREF alone stopped at 65 µs at 94 °C while unit 6 had switched off at 57 µs, because the comparators near their threshold decide slowly. The run now also waits until no unit has switched for 10 µs.
- At 120 °C the npn Q1 stopped the solver just after the units' release, with a 10 ns edge at 30, 33 and 36 µs alike and with Sparse as with KLU. A 100 ns edge passed, and a run that stops there is made again with a later release.

## A looser charge tolerance, tried and not taken

Read by hand on the tree of e66034a, on decks that the sign-off run on 6eceace had written (extracted core), each run alone with the other options unchanged (`method=gear reltol=1e-4 abstol=1e-13`, KLU):

| Run | chgtol 1e-16 C (kept) | chgtol 1e-15 C | What was compared |
|---|---|---|---|
| tc point, −40 °C, tt, 3.6 V | 6,168 time points, 166 s | 3,956 time points, 125 s | VREF over the last window 0.9992331 V in both; peak 1.1275 / 1.1274 V |
| tc point, 125 °C, fast_hot, 3.6 V | 5,022 time points, 159 s (in the loaded sign-off run) | 3,269 time points, 110 s | |
| func, tt (whole macro with the 1 MHz clock, 230 µs) | 24,085 time points (in the loaded sign-off run) | 17,577 time points, 406 s | READY at 45.544 / 40.510 µs and VREF 1.0002709 V in both; peak 1.15891 / 1.15892 V |
| tc point, −40 °C, slow_cold, 1.8 V | 5,046 time points, passed | stopped on Q2 at 22.5 µs (timestep too small) | |

With 1e-15 C first and 1e-16 C again after a stop, the stops came too often to gain: at slow_cold, 1.8 V the trim search's run and the tc points at −40 and −34 °C all stopped and ran again, and at tt the model bench's runs at −24 and 125 °C. `abstol=1e-12` with 1e-16 C gave no fewer time points (5,910).

The whole-macro decks pay more than this: their XSPICE devices (the controller in `d_cosim` and its bridges) make ngspice set `trtol` to 1 (its log says "Reducing trtol to 1 for xspice 'A' devices"), where the decks without the controller keep 7. `set xtrtol=7` took func at tt from 17,577 to 2,937 time points, but the run stopped on Q2 at 11.3 µs.

Where these runs stopped, the extracted core's nodes DL and OL (−2.1 and −2.3 V while AVDD ramps), the start-up's HR (−1.8 V), the comparators' TS (−0.9 V) and the disabled units' switched drains NT, NP (−2.3 to −3.7 V at 6.1 µs) had swung far below VSS: nodes that nothing holds while their branch is off. Holding the units' switched drains at AVDD while disabled (a 0.5/0.45 µm PMOS each) moved the stop with chgtol 1e-14 C only from 6.15 to 6.16 µs, and with 3e-15 C it stopped at 0.27 µs, while AVDD ramps and DL and OL swing. Those nodes of the core, which is drawn, are the next place to look.

## Spread and line without the controller's XSPICE devices

`spread` and `line` now run the top level whose controller is ctrl_settled (kit cells), as `tc` does: ngspice keeps `trtol` at 7 there. Spread samples 1 and 2 at tt gave the whole macro's VREF to 1 µV (0.970552 / 0.979280 V against 0.970551 / 0.979280 V in the sign-off run on 6eceace) with 6,735 time points against 10,414. `line` at slow_cold took 517 CPU s on KLU (14,837 time points), where the whole-macro deck, on Sparse because KLU found no initial point with the controller at −40 °C, had run about 35 minutes before a time reversal in `d_cosim` made it start again (working tree of e66034a, run by hand). Both decks ramp DVDD with AVDD: with DVDD up from time zero, KLU's initial point went to NaN at tt.

## A memo of finished runs, built and withdrawn

A memo that let one sign-off run simulate each identical deck once (every bench's 27 °C trim search, and the model bench's five tc points, which are the tc bench's) was built on c7cf73d and ran through a clean-clone CI run on 6cd9de3 with the same figures as the run on c7c76fa. It was withdrawn: each bench must find its own trim code and read nothing that another bench wrote, and under the memo one bench took another's trim runs. `signoff sim signoff/kapseg.toml iq func --corner tt -j 2` had put the trim search at 92.8 and 99.9 s of ngspice a bench, so about 35 trim searches a CI run cost some 6,700 CPU s.
