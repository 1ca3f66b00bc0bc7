# Comparator

`comparator` decides whether INP (the V_BE tap of the core) lies above or below INN (a ladder tap), with about 3 mV of hysteresis, and is one of six. A PMOS pair (4/10 µm, bulk on its tail) steers a 60 nA tail, mirrored from VG at one twelfth of the core unit, into an Allstot load: NMOS diodes M3 and M4 (0.5/41.2 µm) with cross-coupled M5 and M6 (0.5/40 µm). The cross devices carry 1.03 times the diode current, so the latch holds its state until the pair's current ratio passes 1.03, which is 1.3 to 1.7 mV at the input. We made the load long and narrow so that its gm/ID stays near 7 against 13 to 20 in the pair, which keeps its mismatch at about 0.4 of its face value at the input. It also keeps the diode voltage low enough that the pair's drains stay in saturation at 0.37 V, ff and 125 °C. Equal small copies of the two diodes form the output stage. The X copy is mirrored 1.2 times onto node Z against the Y copy, so Z only falls once Y has clearly won, and three inverters on AVDD take Z to OUT (the first has a 6 µm long NMOS to limit its crowbar, because Z moves over microseconds). OUT is high when INP is above INN. PD opens PMOS switches in series with the tail and holds X and Y at VSS and Z at AVDD, so OUT is low in power-down and both sides start from the same state when PD falls.

## Port

| Subcircuit | Load assumed in the bench |
|---|---|
| `comparator INP INN OUT VG PD AVDD VSS` | INP through 400 kΩ, INN through 200 kΩ, OUT into the gate of an sg13_hv_nmos 1/0.45 µm plus 5 fF, VG from a diode-connected sg13_hv_pmos 4/8 µm fed by 0.72 µA, PD through 1 kΩ with 50 ns edges |

The output stage takes its current from the diode copies, that is from the tail, and has no bias device of its own on VG. An earlier version had a VG-biased pull-up on Z and gave a wrong OUT pulse after wake-up (see the failure note on the wake-up decision). The only VG load is the tail mirror, 0.5/14 µm of gate.

## Results

The figures are from the schematic (transistor level) in `benches/blocks/comparator.sp`, run with `scripts/blockrun.py` at the crossings below (tt 3.3 V 27 °C, slow_cold ss 1.8 V −40 °C, slow_cold_hv ss 3.6 V −40 °C, fast_hot ff 3.6 V 125 °C, fast_hot_lv ff 1.8 V 125 °C). The corner models carry no mismatch, so offsets here are systematic only. Trips are read where OUT crosses AVDD/2 while INP ramps at 50 mV/s from INN − 5 mV to INN + 5 mV and back. At tt this reads 0.12 mV more hysteresis than a DC sweep, because the latch regenerates slowly just past a trip, and a faster ramp reads a wider band. The wake time runs from PD at 50 % to OUT at AVDD/2, with VG pulled to AVDD during power-down and released with PD, as the core does. Currents are averages over 20 µs of a transient, taken with INN at 0.46 V (the other two common modes agree within 0.1 nA). The power-down current is taken with VG still biased, so it tests the block's own switches.

| Figure | tt | slow_cold | slow_cold_hv | fast_hot | fast_hot_lv | Bench |
|---|---|---|---|---|---|---|
| Rising trip, INN at 0.37 V (mV) | 1.50 | 1.34 | 1.34 | 1.54 | 1.54 | comparator |
| Falling trip, INN at 0.37 V (mV) | -1.50 | -1.34 | -1.33 | -1.53 | -1.53 | comparator |
| Hysteresis, INN at 0.37 V (mV) | 3.01 | 2.67 | 2.67 | 3.07 | 3.07 | comparator |
| Offset (trip midpoint), INN at 0.37 V (mV) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | comparator |
| Rising trip, INN at 0.46 V (mV) | 1.53 | 1.36 | 1.36 | 1.68 | 1.68 | comparator |
| Falling trip, INN at 0.46 V (mV) | -1.53 | -1.35 | -1.36 | -1.68 | -1.67 | comparator |
| Hysteresis, INN at 0.46 V (mV) | 3.06 | 2.70 | 2.71 | 3.36 | 3.35 | comparator |
| Offset (trip midpoint), INN at 0.46 V (mV) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | comparator |
| Rising trip, INN at 0.55 V (mV) | 1.54 | 1.37 | 1.37 | 1.70 | 1.70 | comparator |
| Falling trip, INN at 0.55 V (mV) | -1.55 | -1.36 | -1.37 | -1.70 | -1.71 | comparator |
| Hysteresis, INN at 0.55 V (mV) | 3.09 | 2.73 | 2.74 | 3.41 | 3.41 | comparator |
| Offset (trip midpoint), INN at 0.55 V (mV) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | comparator |
| Wake time, PD falling to OUT high, +5 mV, INN at 0.37 V (µs) | 7.1 | 6.2 | 7.2 | 7.8 | 5.6 | comparator |
| Wake time, PD falling to OUT high, +5 mV, INN at 0.46 V (µs) | 7.2 | 6.3 | 7.2 | 7.8 | 5.6 | comparator |
| Wake time, PD falling to OUT high, +5 mV, INN at 0.55 V (µs) | 7.2 | 6.5 | 7.2 | 7.8 | 5.6 | comparator |
| Highest OUT after PD falls, −5 mV, INN at 0.46 V (µV) | 0.9 | 0.7 | 0.5 | 1.4 | 2.3 | comparator |
| Flip time, step from +5 to −5 mV, INN at 0.37 V (µs) | 52 | 43 | 46 | 60 | 56 | comparator |
| Flip time, step from +5 to −5 mV, INN at 0.55 V (µs) | 52 | 44 | 46 | 62 | 58 | comparator |
| Supply current, OUT high (nA) | 59.8 | 63.6 | 63.7 | 56.3 | 55.9 | comparator |
| Supply current, OUT low (nA) | 71.7 | 75.3 | 75.6 | 68.1 | 67.7 | comparator |
| Power-down current, VG still biased (nA) | < 0.001 | < 0.001 | < 0.001 | 0.51 | 0.36 | comparator |
| INP capacitance at 10 kHz, INN at 0.37 V (fF) | 49 | 50 | 50 | 51 | 51 | comparator |
| INP capacitance at 10 kHz, INN at 0.55 V (fF) | 49 | 50 | 50 | 48 | 48 | comparator |
| Failed checks | 0 | 0 | 0 | 0 | 0 | comparator |

The hysteresis stays within 2 to 4 mV at every crossing and common mode, from 2.67 mV (slow_cold, 0.37 V) to 3.41 mV (fast_hot, 0.55 V). The pair's gm/ID falls with temperature, which widens the band at hot. After a step from +5 to −5 mV the output changes only after 43 to 62 µs, because the node that was low has to climb back from near VSS with the small excess current just past the trip. A temperature input moves far slower than that, and the wake-up, which starts from a symmetric state, takes under 8 µs.

For headroom margin we also ran `comparator` at slow_cold with AVDD at 1.6 V. Every check passes, and at INN 0.55 V the hysteresis is 2.73 mV and the wake time 6.5 µs.

## Offset and hysteresis spread

The kit's mismatch parameters give, for the hv PMOS, 4.5 mV·µm of V_T per device and 0.4 %·µm of current factor, and for the hv NMOS 7 mV·µm and 0.5 %·µm, with 3 nm of width error per device. The pair (40 µm² each) has a V_T difference of 1.01 mV (sigma). Each load device (20.6 µm²) has 1.54 mV of V_T, which at gm/ID 6.9 is 1.06 % of its current, plus 0.6 % from its width, 1.22 % in all. The input offset takes half the sum of four such errors divided by the pair's gm/ID (16.8 at tt), 0.73 mV, so the offset sigma is about 1.25 mV (1.20 mV cold, 1.31 mV hot). The hysteresis takes the whole sum, so its sigma is about 1.45 mV (1.30 mV cold, 1.67 mV hot).

A check with the kit's mismatch models (the `_mismatch` sections of the MOS corner libraries, seeds 1 to 30, DC sweeps up and down with ideal inputs) agrees. It was run outside the bench and is not part of it.

| Crossing | Offset sigma (mV) | Hysteresis mean (mV) | Hysteresis sigma (mV) | Hysteresis range (mV) | Seeds below 2 / above 4 mV |
|---|---|---|---|---|---|
| tt | 1.29 | 3.11 | 1.44 | 0.36 to 5.78 | 8 / 9 of 30 |
| slow_cold | 1.23 | 2.76 | 1.30 | 0.26 to 5.16 | 8 / 5 of 30 |
| fast_hot | 1.37 | 3.40 | 1.50 | 0.52 to 6.20 | 7 / 11 of 30 |

So the 2 to 4 mV hysteresis holds at every crossing for the nominal circuit, but mismatch spreads it by about 1.4 mV (sigma), and about half of the comparators fall outside 2 to 4 mV. The spread comes from the mismatch between each cross device and the diode it is compared with, and it is the price of setting the hysteresis with a 3 % current ratio. We estimate that four times the load area would halve it, but it would also make the wake time about four times longer at this tail current. The offset and half the hysteresis spread together move each threshold by about 1.5 mV (sigma), that is about 1.5 K.

## Integration

- INP loads its tap with about 50 fF, and INN sees the same gate. When PD falls, the tail node rises by about 0.5 V and kicks INP up by 11 to 13 mV through 400 kΩ for about 1 µs (seen in a copy of the bench's wake-up section at every crossing, not printed by the bench).
- PD must swing the full AVDD, since it drives PMOS switch gates and an internal inverter.
- At a decision Z moves over several microseconds, and the first inverter conducts while it does. In the 15 µs after PD fell the +5 mV wake-up drew 1 pC (slow_cold) to 35 pC (fast_hot) from AVDD, against 0.9 pC for the bias current alone, with peaks of up to 66 µA for nanoseconds while the last two stages switch (same copy of the bench). OUT edges are a few ns.
- Supply current depends on the output state: about 60 nA with OUT high and 72 nA with OUT low at tt, so six comparators draw 0.36 to 0.43 µA.

Not run: extracted layout, noise, a whole-macro run with the core driving INP and VG, and supply or PD edge cases other than those above.
