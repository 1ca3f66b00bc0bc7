# Start-up: bench figures

The figures below are from the start-up and the core as they stand (two of the kick's currents into VBN, a floor of a tenth of a reference leg, and the core's power-on reset), schematic core, `scripts/blockrun.py`, on copies of the benches that also save the OTA's inner nodes. The attempts that led here are in the failure note on the replica hold, fourth round.

`core_start.sp`: PD falls at 2 µs, rises at 60 µs and falls again at 80 µs. Times are from PD's fall. Final VREF is the mean over the last 5 µs before PD rises (first) or before the end (second).

| Crossing | Start | Final VREF | Peak | `core_ok` | to 0.1 % | to 0.05 % |
|---|---|---|---|---|---|---|
| tt | first | 0.99959 V | 0.99960 V | 4.98 µs | 38.5 µs | 41.7 µs |
| tt | second | 0.99961 V | 1.00013 V | 4.91 µs | 28.7 µs | 32.3 µs |
| slow_cold | first | 1.00145 V | 1.00146 V | 16.44 µs | 36.7 µs | 39.8 µs |
| slow_cold | second | 1.00146 V | 1.00656 V | 16.61 µs | 35.0 µs | 38.7 µs |
| fast_hot | first | 0.99383 V | 0.99397 V | 5.64 µs | 47.5 µs | 50.2 µs |
| fast_hot | second | 0.99422 V | 1.02489 V | 4.52 µs | 20.0 µs | 23.9 µs |

At fast_hot the first start is still 0.04 % below the second start's final value at 55 to 60 µs, so its settling times are read against a value that has not settled.

`core_ramp.sp`: AVDD from 0 V to the crossing's supply with PD low, `core_ok` read against half of DVDD, times from the ramp's start.

| Crossing | Ramp | Final VREF | Peak | last `core_ok` (AVDD) | to 0.1 % | to 0.05 % |
|---|---|---|---|---|---|---|
| tt | 1 µs | 0.99962 V | 0.99962 V | 11.3 µs (3.3 V) | 31.3 µs | 34.6 µs |
| tt | 100 µs | 0.99962 V | 0.99962 V | 55.1 µs (1.82 V) | 126.8 µs | 130.2 µs |
| slow_cold | 1 µs | 1.00146 V | 1.00146 V | 22.2 µs (1.8 V) | 35.8 µs | 39.2 µs |
| slow_cold | 100 µs | 1.00146 V | 1.00146 V | 101.5 µs (1.8 V) | 115.7 µs | 116.7 µs |
| fast_hot | 1 µs | 0.99425 V | 0.99425 V | 9.8 µs (3.6 V) | 35.3 µs | 40.3 µs |
| fast_hot | 100 µs | 0.99422 V | 0.99423 V | 46.0 µs (1.65 V) | 135.8 µs | 140.0 µs |

No start and no ramp goes above 1.025 V. On the 1 µs ramps the core's power-on reset holds it in its power-down state until about 0.8 µs after the ramp's end at 3.3 and 3.6 V, and 3.2 µs at 1.8 V, −40 °C.

Two more crossings on the same copies, against the start-up and core before this change: at slow_cold_hv (ss, 3.6 V, −40 °C) `core_start.sp` peaks at 1.0377 and 1.0458 V (before: 1.2381 and 1.2940 V), 0.05 % at 26.4 and 27.9 µs (33.4 and 33.6 µs), `core_ok` at 7.0 µs (6.3 µs), and the 1 µs ramp peaks at 1.0287 V. At fast_hot_lv (ff, 1.8 V, 125 °C) the 1 µs ramp does not overshoot (0.99177 V).

`slow_ramp.sp` at fast_hot_lv (ff, 1.8 V, 125 °C): `core_ok` never rises, so the bench has no READY figure. VREF regulates at 0.99177 V from AVDD 1.6 V on, and HN and the first-stage check HR are high, but the output-headroom check HD is high throughout: at 1.8 V VG sits 0.384 V below IOUT, and XMPX conducts in weak inversion against its 0.3/240 µm sink. The branch's start-up and core before this change do the same on the same bench (VREF 0.99188 V, `core_ok` never high), so this comes from the mirror's rework to gm/ID 4, not from the start-up. The same check drops `core_ok` again 14 to 22 µs after PD's fall on `core_start.sp` at fast_hot_lv, with the floor under VBN then left on: VREF settles at 0.99062 V with the floor of a tenth of a leg against 0.99175 V with a third, and to 0.05 % at 53.1 µs against 46.2 µs.

Supply current from AVDD of core, start-up and ladder together (copy of `core_start.sp`, mean over 50 to 60 µs and, in power-down, over 74 to 80 µs): 5.724 µA and 4.950 nA at tt against 5.779 µA and 4.976 nA before this change; 6.582 µA and 10.79 nA at fast_hot against 6.696 µA and 10.54 nA. The 0.25 nA more in power-down at fast_hot is the reset's logic leaking at 125 °C, 3.6 V. The start-up's own supply pin was not measured.

## Output-headroom check at 0.5/8 µm

XMPX was taken from 16/1 to 0.5/8 µm, 64 times weaker, so that it trips at the output mirror's saturation edge again with the mirror at gm/ID 4. On `core_start.sp` at fast_hot_lv (schematic, `scripts/blockrun.py`, the tree of 8696581 with the headroom change alone) `core_ok` rises at 9.9 µs after PD's fall and stays high to the end of the first start, where at 16/1 µm it fell again at 25.7 µs; VREF reads 0.99156 V at 58 µs against 0.99074 V, since XMPX no longer draws from the output node. On `slow_ramp.sp` (10 ms to 1.8 V, 125 °C) `core_ok` rises last at AVDD 1.756 V (ff), 1.762 V (ss) and 1.757 V (tt), and VREF's error at READY is 0.065, 0.029 and 0.045 %. `core_ok` still rises more than once on that ramp, 12 to 23 µs apart: it has no hysteresis yet.

The sink bias XMPDN stays on PD itself and not on the reset's PDR, so that the core keeps a pin on PD. On the tree of 8ffe89c, `core_ramp.sp` with the 1 µs ramp peaks at 0.99962 V at tt and 1.03532 V at fast_hot (0.99425 V with XMPDN on PDR), and `core_start.sp` peaks at 0.99960 / 1.00248 V at tt and 0.99401 / 1.02921 V at fast_hot, first and second start.
