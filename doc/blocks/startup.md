# Start-up: bench figures

The figures below are from the start-up as it stands (`ip/startup.spice` of commit 175cb0c), schematic core, `scripts/blockrun.py`. The attempts to rework it are in the failure note on the replica hold.

`core_start.sp`: PD falls at 2 µs, rises at 60 µs and falls again at 80 µs. Times are from PD's fall. Final VREF is the mean over the last 5 µs before PD rises (first) or before the end (second).

| Crossing | Start | Final VREF | Peak | `core_ok` | to 0.1 % | to 0.05 % |
|---|---|---|---|---|---|---|
| tt | first | 0.99838 V | 1.5065 V | 6.98 µs | 34.1 µs | 37.0 µs |
| tt | second | 0.99838 V | 1.1840 V | 5.95 µs | 28.6 µs | 31.6 µs |
| slow_cold | first | 1.00148 V | 1.0015 V | 10.19 µs | 39.9 µs | 42.2 µs |
| slow_cold | second | 1.00149 V | 1.0015 V | 10.16 µs | 38.2 µs | 40.6 µs |
| fast_hot | first | 0.98741 V | 1.2834 V | 6.67 µs | 36.9 µs | 40.4 µs |
| fast_hot | second | 0.98740 V | 1.5026 V | 6.35 µs | 36.7 µs | 40.2 µs |

`core_ramp.sp`: AVDD from 0 V to the crossing's supply with PD low, `core_ok` read against half of DVDD, times from the ramp's start.

| Crossing | Ramp | Peak | first `core_ok` | last `core_ok` (AVDD) | to 0.1 % | to 0.05 % |
|---|---|---|---|---|---|---|
| tt | 1 µs | 0.99838 V | 0.21 µs | 15.5 µs (3.3 V) | 40.6 µs | 43.6 µs |
| tt | 100 µs | 0.99838 V | 47.7 µs | 49.5 µs (1.63 V) | 101.9 µs | 104.7 µs |
| slow_cold | 1 µs | 1.00150 V | 0.34 µs | 22.3 µs (1.8 V) | 44.6 µs | 47.0 µs |
| slow_cold | 100 µs | 1.00185 V | 33.9 µs | 104.9 µs (1.8 V) | 115.3 µs | 115.9 µs |
| fast_hot | 1 µs | 0.98740 V | 0.33 µs | 12.5 µs (3.6 V) | 51.2 µs | 55.4 µs |
| fast_hot | 100 µs | 0.99017 V | 33.3 µs | 37.5 µs (1.35 V) | 100.0 µs | 103.0 µs |

`core_ok` rises briefly while AVDD is still below 1.2 V on every ramp (first `core_ok` above), with VREF near 0 V, and on the 100 µs ramps it rises more than once. No ramp overshoots.

`slow_ramp.sp` at fast_hot_lv (ff, 1.8 V, 125 °C): `core_ok` first at 9.588 ms and last at 9.624 ms (AVDD 1.732 V), VREF's peak 1.0163 V, 0.088 % from final 36 µs after the last rise.

The start-up draws 546 nA from AVDD after release at tt, 3.3 V (its own supply pin, 50 to 60 µs of a copy of `core_start.sp`).
