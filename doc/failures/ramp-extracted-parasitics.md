# wake_settled: the AVDD ramp case misses 0.2 % on the extracted core

What failed: with EN high and AVDD ramping from 0 to 3.3 V in 100 µs, READY rose with VREF 0.53 % (tt) and 0.93 % (fast_hot) above its value 100 µs later (`wake`, extracted core, CI run on 584734c), against 0.194 % at tt on the schematic (`signoff sim wake --corner tt --schematic`).

Cause: VREF is not wrong at READY, it is wrong while AVDD moves. In the tt run it sat 5.6 mV above its final value from 70 µs until the ramp ended at 101 µs and fell within 4 µs after, so the error follows dAVDD/dt (33 mV/µs), not AVDD. Every capacitance from a node that follows AVDD to one that follows VSS carries C dAVDD/dt. Into the first stage of the OTA that current is an offset (0.155 µA a side, gm about 4.6 µS, so 1 fF is about 7 µV at the input), and the core puts about 13.5 times the OTA's offset onto VREF; into the core's nodes it moves VREF directly.

The `ramp_ac` bench (`make ramp_ac`, outside CI) measures this term: an AC run of VREF against AVDD at the closed loop's operating point, with every AVDD-level input tied to AVDD, whose Im(H)/2πf at 100 Hz is the offset per unit of dAVDD/dt; it prints that offset on the wake bench's ramp (`ramp_vref_mv`), and the same for the OTA's input, TAPB − VBT (`ramp_ota_offset_uv`). The same deck, run by hand at tt and code 8 before the bench existed, gave 5.59 mV on the extracted core of the CI run on bcb1d1c (418 µV at the OTA's input) and 2.25 mV on the schematic (79 µV), the first figure matching the wake run. 28 fF added from OTA to VSS took it to 1.95 mV (148 µV), about 9.7 µV at the input per fF.

The extraction showed why. The spine of the layout gives each net a Metal3 trunk beside its neighbours in alphabetical order, so OTA lay beside PD (18.5 fF) and D beside B (12.5 fF); and in the cascode row D's strip lay between FA and FB (18.6 fF to FB). Current drawn out of D passes the load mirror into OTA, current drawn out of OTA pulls it down, and a capacitor from D to FB does both.

Attempts, each read with the AC deck at tt on a new extraction:

| Attempt | What it did | VREF on the ramp | OTA input |
|---|---|---|---|
| 1 | trunk order: OTA, D and DL among trunks that also follow AVDD (VPT, VPD, TB, NZ, VGA, VG, PDB) | 6.64 mV: worse, since D to B had been lowering VREF (a current into B lowers it 0.8 mV per 10 fF) and the D to FB coupling stayed | 368 µV |
| 2 | also the cascode row's strips in the order FA, D, OTA, FB, so that each fold node lies beside its own side's output | 3.09 mV | 104 µV |
| 3 | also XCB, 35 fF of MIM from AVDD to B (bottom plate on AVDD), sized from runs with 10 fF from AVDD to one node at a time (per 10 fF: IOUT +0.26 mV, B −0.83 mV, VBT +1.63 mV, TAPB −2.03 mV) | see below | |

With all three (`make ramp_ac` on this tree, extracted core, each corner's temperature, 3.3 V): +0.13 mV at tt, +0.89 mV at fast_hot and −0.81 mV at slow_cold, where 2 mV is 0.2 %; at the OTA's input 106, 122 and 84 µV. The wake bench's ramp case then read 0.0209 % at tt, 0.0225 % at slow_cold and 0.1905 % at fast_hot (`signoff sim wake --corner tt,slow_cold,fast_hot` on this tree, extracted core). At fast_hot most of what is left is the supply's static effect, not its slope: READY rises at 75.5 µs with AVDD at 2.5 V, and the line figure there, 0.196 %/V (CI run on 584734c), gives about 0.16 % over the 0.8 V still to come.

Earlier repairs of the same row: the AVDD-referred first stage took the ramp error from 17 to 20 % to 0.09 % (`ramp-miller-feedthrough.md`), and the second stage's bias from a sink copy took it from 0.9 % to under 0.2 % at fast_hot (`ramp-second-stage-bias.md`).

Status: met at the three corners in the run above, with 0.01 % of margin at fast_hot; the CI run's figures are in `doc/results.md`. The wake bench's EN cases, READY times and loop margins of the same runs: READY at 41.5/40.5, 55.5/49.5 and 42.5/42.5 µs (tt, slow_cold, fast_hot; first and second wake-up), phase margin 55.7, 62.3 and 54.4°, gain margin 14.0, 12.3 and 19.9 dB.
