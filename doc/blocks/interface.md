# Comparators, level shifters and DVDD sense

Each of the six segment comparators is a PMOS pair with a cross-coupled (Allstot) load and a rail-to-rail output stage, biased from VG with a 60 nA tail. It compares a ladder tap with V_BE at VBT. The cross-coupled load sets the hysteresis.

`level_up` takes EN, TRIM and the unit enables from DVDD to AVDD with a latch and buffered true and complement outputs. `level_down` takes the comparator word and `core_ok` from AVDD to DVDD with two inverters on DVDD, so it keeps the polarity. `dvdd_sense` holds PD on AVDD while DVDD is absent, so that a DVDD lost after power-up cannot leave the core running. The shifters need DVDD up first: while AVDD is up and DVDD has not yet come up, neither pull-down of a `level_up` latch is driven, and its AVDD output inverters conduct until the latch's losing node leaks down.

## Ports

| Subcircuit | Ports |
|---|---|
| `comparator` | INP INN OUT VG PD AVDD VSS |
| `level_up` | IN OUT OUTB DVDD AVDD VSS |
| `level_down` | IN OUT DVDD VSS |
| `dvdd_sense` | DVDD ENB PD PDB AVDD VSS |

## Results

From the schematic, the `make blocks` set on the circuit of commit 71aee55 (`scripts/blockrun.py`), at the crossings of `core.md`. Every run reported `failed_checks = 0`.

Comparator (`comparator.sp`) at an input common mode of 460 mV:

| Crossing | Hysteresis | Offset | Supply current, output high | Wake from PD |
|---|---|---|---|---|
| tt | 3.06 mV | −0.4 µV | 59.8 nA | 7.2 µs |
| slow_cold | 2.71 mV | 3.3 µV | 63.6 nA | 6.3 µs |
| slow_cold_hv | 2.71 mV | −0.4 µV | 63.7 nA | 7.2 µs |
| fast_hot | 3.36 mV | −1.5 µV | 56.3 nA | 7.8 µs |
| fast_hot_lv | 3.35 mV | 2.1 µV | 55.9 nA | 5.6 µs |

At 370 and 550 mV of common mode the hysteresis stays within 2.67 to 3.41 mV at every crossing. The offset is systematic only, because these runs have no mismatch.

Level shifters and DVDD sense (`level_shift.sp`, `dvdd_sense.sp`):

| Crossing | `level_up` rise / fall | `level_down` rise / fall | PD after DVDD is lost | DVDD at which PD releases / asserts |
|---|---|---|---|---|
| tt | 0.48 / 1.62 ns | 1.52 / 1.59 ns | 0.91 µs | 0.70 / 0.62 V |
| slow_cold | 0.92 / 3.37 ns | 3.42 / 3.32 ns | 2.15 µs | 0.70 / 0.62 V |
| slow_cold_hv | 0.65 / 2.49 ns | 2.40 / 2.23 ns | 0.66 µs | 0.83 / 0.76 V |
| fast_hot | 0.43 / 1.43 ns | 0.94 / 1.03 ns | 1.07 µs | 0.56 / 0.46 V |
| fast_hot_lv | 0.72 / 2.71 ns | 1.16 / 1.36 ns | 2.71 µs | 0.44 / 0.33 V |

The static currents of the shifters stay under 1 nA at every crossing. `dvdd_sense` draws 9.8 nA (tt) to 19.6 nA (slow_cold_hv) from AVDD while DVDD is present, from its starved pull-up, and 0.03 nA or less at 1.8 V and −40 °C.
