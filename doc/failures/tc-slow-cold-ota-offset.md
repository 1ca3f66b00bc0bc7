# tc: VREF falls at hot at slow_cold with the folded-cascode OTA

What failed: the box TC at slow_cold read 20.59 ppm/°C at 1.8 V and 26.58 ppm/°C at 3.6 V against 20 (`tc`, extracted core, CI run on 584734c). VREF falls 3.4 mV (1.8 V) and 4.2 mV (3.6 V) from 45 to 125 °C, where the first cut of the OTA, on the schematic, gave 12.17 and 9.35 ppm/°C (CI run on c723c20). tt reads 12.36 and 17.25 ppm/°C and fast_hot 8.56 and 14.05 ppm/°C.

Cause, as far as it was run down: the OTA's systematic input offset grows with temperature. A copy of the `tc` deck that also writes VBT, TAPB, A and B (slow_cold, 3.6 V, code 8, schematic, run by hand) gave TAPB − VBT = −173 µV at 45 °C and −475 µV at 125 °C, with A − B at 1.33 times it, as the R2 dividers set. The core puts about 13 times the OTA's offset on VREF, so the 302 µV of growth is about 4 mV, the whole fall. In weak inversion that offset is about a 1 % current imbalance between the fold's two sides at 125 °C. The first-stage output sits one VSG of the second stage's PMOS (8/2 µm at 0.39 µA, weak inversion, about 0.45 V at hot) below AVDD, so the output-side load (6/60 µm at a gm/ID of 4.7, saturation voltage about 0.43 V) is at the edge of saturation, while the diode side has a full load VSG across it; the leakage of the power-down switches on the fold (8 pA on D, 35 pA on OTA at 125 °C, ss, a deck of the devices alone) is too small to matter.

Attempts, each on the same two temperatures of that deck:

| Attempt | What it did | Result |
|---|---|---|
| 1 | second stage's PMOS at 4/12 µm (the loads' current density), its regulation copy at 0.5/12 µm | the loop lost regulation: VREF 1.057 V at 125 °C, offsets of −1.9 and +5.9 mV |
| 2 | loads at 8.5/42 µm: the same gate area, so the same mirror pole, and 0.71 times the saturation voltage | offset −139 and −359 µV, growth 220 µV, VREF fall 3.9 mV against 5.1 mV; not kept, since it helps too little and adds about 4 % to the OTA's random offset while the spread stands at 1.49 % |

Status: unmet and listed in `signoff/pending`. The repairs left to try are a second stage whose VSG clears the load's saturation voltage with margin at every corner (a longer PMOS with the start-up's copies and clamp scaled with it, and the loop margins run again), or cascoded loads.
