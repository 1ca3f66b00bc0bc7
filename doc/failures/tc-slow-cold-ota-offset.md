# tc: VREF falls at hot at slow_cold with the folded-cascode OTA

What failed: the box TC at slow_cold read 20.59 ppm/°C at 1.8 V and 26.58 ppm/°C at 3.6 V against 20 (`tc`, extracted core, CI run on 584734c). VREF falls 3.4 mV (1.8 V) and 4.2 mV (3.6 V) from 45 to 125 °C, where the first cut of the OTA, on the schematic, gave 12.17 and 9.35 ppm/°C (CI run on c723c20). tt reads 12.36 and 17.25 ppm/°C and fast_hot 8.56 and 14.05 ppm/°C.

Cause, first reading: the OTA's systematic input offset grows with temperature. A copy of the `tc` deck that also writes VBT, TAPB, A and B (slow_cold, 3.6 V, code 8, schematic, run by hand) gave TAPB − VBT = −173 µV at 45 °C and −475 µV at 125 °C, with A − B at 1.33 times it, as the R2 dividers set. The core puts about 13 times the OTA's offset on VREF, so the 302 µV of growth is about 4 mV, the whole fall. In weak inversion that offset is about a 1 % current imbalance between the fold's two sides at 125 °C. The first-stage output sits one VSG of the second stage's PMOS (8/2 µm at 0.39 µA, weak inversion, about 0.45 V at hot) below AVDD, so the output-side load (6/60 µm at a gm/ID of 4.7, saturation voltage about 0.43 V) is at the edge of saturation, while the diode side has a full load VSG across it; the leakage of the power-down switches on the fold (8 pA on D, 35 pA on OTA at 125 °C, ss, a deck of the devices alone) is too small to matter.

Attempts, each on the same two temperatures of that deck:

| Attempt | What it did | Result |
|---|---|---|
| 1 | second stage's PMOS at 4/12 µm (the loads' current density), its regulation copy at 0.5/12 µm | the loop lost regulation: VREF 1.057 V at 125 °C, offsets of −1.9 and +5.9 mV |
| 2 | loads at 8.5/42 µm: the same gate area, so the same mirror pole, and 0.71 times the saturation voltage | offset −139 and −359 µV, growth 220 µV, VREF fall 3.9 mV against 5.1 mV; not kept, since it helps too little and adds about 4 % to the OTA's random offset while the spread stands at 1.49 % |

Cause, run down by the branch currents: a copy of the same deck with a 0 V source in series with each load, cascode, sink and pair device (schematic, slow_cold, code 8, run by hand) gave, at 125 °C, these currents in nA:

| Supply | Loads A / B | Cascodes A / B | Sinks A / B | Pair A / B | Left FA / FB other than by its sink |
|---|---|---|---|---|---|
| 3.6 V, 45 °C | 264.918 / 264.770 | 264.918 / 264.770 | 408.182 / 408.234 | 143.303 / 143.815 | 0.04 / 0.35 |
| 3.6 V, 125 °C | 215.134 / 214.978 | 215.148 / 215.008 | 355.883 / 356.305 | 140.827 / 141.927 | 0.09 / 0.63 |
| 1.8 V, 45 °C | 266.083 / 266.029 | 266.083 / 266.029 | 408.358 / 408.423 | 142.275 / 142.394 | 0.00 / 0.00 |
| 1.8 V, 125 °C | 214.786 / 214.667 | 214.805 / 214.697 | 355.070 / 355.493 | 140.267 / 140.798 | 0.00 / 0.00 |

The pair's imbalance (B − A) is the offset's current, and three things make it, all from the first stage's two outputs sitting at different voltages: D one load VSG below AVDD (1.07 V at 125 °C), OTA one VSG of the second stage's PMOS below it (0.60 V).
- At 3.6 V the output-side cascode has 2.38 V across it against 1.92 V on the diode side, and 0.54 nA more of its drain current leaves through its substrate instead of its source (the kit's hv NMOS model carries impact ionisation); the fold's B side then needs that much more from the pair.
- At both supplies the sinks (gm/ID 4.3, saturation voltage about 0.45 V) are in triode at hot, where the fold nodes sit at 0.31 V, and the millivolt by which the cascodes' unequal drain voltages move FB from FA sets 0.42 nA between them.
- The loads' unequal drain voltages give 0.12 to 0.16 nA through their output conductance.

Attempts, each on the same two temperatures of that deck:

| Attempt | What it did | Result |
|---|---|---|
| 1 | second stage's PMOS at 4/12 µm (the loads' current density), its regulation copy at 0.5/12 µm | the loop had not settled by the end of the 70 µs run: VREF 1.057 V at 125 °C, offsets of −1.9 and +5.9 mV, and the load and cascode currents at the first stage's output 8 to 19 nA apart, as at a node still moving |
| 2 | loads at 8.5/42 µm: the same gate area, so the same mirror pole, and 0.71 times the saturation voltage | offset −139 and −359 µV, growth 220 µV, VREF fall 3.9 mV against 5.1 mV; not kept, since it helps too little and adds about 4 % to the OTA's random offset while the spread stands at 1.49 % |
| 3 | both causes at once: second stage's PMOS at 8/6 µm (its VSG 0.1 V nearer the loads'), regulation copy at 1/6 µm, and sinks at 7.2/90 µm (half the current density at the same offset, out of triode) with their bias diode, tail copy and second-stage sink twice as wide | offsets at −40, 45 and 125 °C of −43, −100 and −270 µV at 3.6 V (−67, −173, −475 before) and +10, −7 and −92 µV at 1.8 V (+3, −41, −231 before); VREF's fall from 45 to 125 °C 3.25 mV at 3.6 V (5.07 before) and 2.78 mV at 1.8 V (4.21 before). The loop bench on the extracted core then read a phase margin of 41.9° at tt and 37.0° at slow_cold against 45°, and at fast_hot the trim search's transient did not settle to 0.1 mV (`signoff sim loop --corner tt,slow_cold,fast_hot` on the working tree). An AC run of the same loop deck by hand (extracted, code 8, tt) gave 48.4° with the sinks alone and 40.0° with the 8/6 µm PMOS at twice the second stage's current. Not kept. |

Status: unmet and listed in `signoff/pending` with the best figures, those of the circuit as it stands. What is left would be a second stage whose VSG equals the loads' with the Miller compensation designed again for it (a larger capacitor, or one taken from the cascode node), which costs wake-up time, and the wake row has 4.5 µs of margin at slow_cold (55.5 µs against 60).
