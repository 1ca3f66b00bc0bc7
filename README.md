# Kapseg

Kapseg is a duty-cycled 1.000 V voltage reference hard macro for IHP SG13G2, for a biopotential ADC and its LDOs on a wearable chip that sleeps between bursts. A current-mode bandgap core drives a resistor ladder whose top is VREF. Six hysteretic comparators find which of seven temperature segments the die is in, and PMOS correction units add a PTAT-minus-CTAT current at the ladder's bottom in the outer segments, so VREF bends back without steps (segmented curvature compensation). A small SystemVerilog controller on the 1.2 V supply sequences the wake-up and raises READY. Power-down and a 4-bit PTAT trim are pins.

```
 AVDD ─┬──────────────────────────────┬─────────────────────────┐
    startup ◄─ core ─── bgr_core (npn 8:64, R1 + trim, R2 taps, ──IOUT──► ladder (6 taps, RC) ──► VREF
       │       currents  mirror, two-stage Miller OTA)                 ▲ taps            ▲ RC node
       │                   │ V_BE tap          │ VPT, VG               │                 │
       │                   ▼                   ▼                       │                 │
       │              comparator x6 ◄──────── taps             unit x6 (3 cold, 3 hot)
       │                   │ word (AVDD)                               ▲ enables (AVDD)
       └─ core_ok ──► level_down x7 ──► kapseg_ctrl (DVDD, CLK) ──► level_up x6
 EN, TRIM[3:0] (DVDD) ──► level_up x5 ──► PD, trim (AVDD)                 READY (DVDD)
 DVDD ──► dvdd_sense (AVDD): holds PD while DVDD is absent
```

## Results

Every figure below is from the schematic (transistors, estimated wire loads, no extraction). The corners are tt (3.3 V, 27 °C), slow_cold (ss, 1.8 V, −40 °C, wcs passives) and fast_hot (ff, 3.6 V, 125 °C, bcs passives); rows with their own supply or temperature say so. Every bench but the spread's trims its own part first, as a tester would: a separate ngspice run of the analog part alone (no controller, no level shifters) at 27 °C and 3.3 V starts the part with 2 pF on VREF and holds codes 0, 8 and 15 in turn, each sampled once VREF has moved less than 0.1 mV over 2 µs. R1's trim segments are binary, so VREF(code) = a + b / (c0 − code), and the three values fix a, b and c0. The bench takes the code whose predicted VREF is nearest 1.000 V, prints it as `trim_code` and keeps it at every supply and temperature of its own run, as a part is trimmed once. No bench reads what another wrote. The spread is taken at code 8. `doc/results.md` has every figure of every run, with the CPU seconds.

Figures from `signoff run` in `.ci/run` on commit c723c20 (schematic). Two values in a cell are at AVDD 1.8 and 3.6 V unless the row says otherwise.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, VREF after the second READY | 0.995 to 1.005 V | 1.00164 V | | | met |
| function | 0.99 to 1.01 V | 1.00164 V | 0.99976 V | 0.99845 V | met |
| tc, box method, −40 to 125 °C | 20 ppm/°C | 4.71 / 3.11 | 12.17 / 9.35 | 7.43 / 5.11 | met |
| tc_typical_stretch (3.3 V) | 8 ppm/°C | 2.24 | | | met |
| spread, sigma/mean at code 8, 30 seeds | 1.5 % | 3.73 % | | | not met, listed |
| line, 1.8 to 3.6 V | 0.4 %/V | 0.031 | 0.033 | 0.073 | met |
| iq, READY high | 7 µA | 5.30 µA | | | met |
| power_down, 3.6 V, 125 °C, EN low / DVDD lost | 100 nA | 15.5 / 7.3 nA | 12.9 / 4.3 nA | 26.3 / 18.2 nA | met |
| wake, EN to READY | 60 µs | 36.5 µs | 54.5 µs | 36.5 µs | met |
| wake_stretch | 25 µs | 36.5 µs | 54.5 µs | 36.5 µs | missed (stretch), listed |
| wake_settled, EN case / 100 µs AVDD ramp case | 0.2 % | 0.021 / 17.2 % | 0.004 / 0.011 % | 0.033 / 19.6 % | not met, listed |
| loop_phase_margin | 45° | 61.6° | 68.5° | 57.4° | met |
| loop_gain_margin | 10 dB | 24.7 dB | 19.1 dB | 29.1 dB | met |
| startup, 1 µs and 100 µs AVDD ramps, EN high | 0.95 to 1.05 V | 1.0009 to 1.0016 V | 0.9996 to 1.0009 V | 0.9971 to 0.9985 V | met |
| slow_ramp_settled (own row, 10 ms ramp to 1.8 V, 125 °C) | 0.2 % | 0.054 % | 0.097 % | 0.008 % | met |
| loop_operating_points (own row), sign changes of the opened loop's pin current over 0 V to AVDD | exactly 1 | | | | added after that run |
| model, logic_bench, logic_reset, flow_drc, flow_antenna, flow_setup, flow_hold | | | | | not built yet, listed |

![Wake-up at tt: VREF and READY, EN rising at 1 µs and again at 120 µs](doc/wakeup.png)

VREF still creeps by about 0.3 mV over the 100 µs after READY, so a `tc` point, taken at 65 to 70 µs, can sit up to about 0.2 mV from its final value, which is worth about 1 ppm/°C on the box.

The wake-up above is the `func` run at tt of the same CI run. The trim codes of that run, from one search per process corner shared by the benches, were 8 (tt), 7 (slow_cold) and 8 (fast_hot). In that run the `wake` row judged the first wake-up alone. It now judges the second one too, after 20 µs of power-down, which the same run's `func` put at 44.5 µs (tt), 71.5 µs (slow_cold) and 39.5 µs (fast_hot). The whole CI run took 28 min 37 s on 8 cores (12,381 CPU seconds); `doc/results.md` has the CPU seconds of each bench at each corner.

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints. The design failures met so far, with their causes and fixes, are in `doc/failures/`, and the review of the plan is in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on every machine, which simulates the benches at every corner and holds each figure to the specification's limits in `signoff/kapseg.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Setup and use

On a fresh machine with the kit under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the PATH:

```
make sim
make test
```

Both first install the Python packages they use (gdstk, numpy, matplotlib, pytest) with pip. `make sim` runs the whole circuit at tt, prints VREF, the READY time and the AVDD current, and writes `build/wakeup.png`. `make test` runs the pytest tests and then `signoff run signoff/kapseg.toml`, and is what `.ci/run` calls after printing `signoff/pending`. Longer sweeps are their own targets: `make tc`, `make spread`, `make wake_corners`, `make core_tc` (the analog part over temperature with the units off), `make blocks` (every block bench at the five supply and temperature crossings) and `make slow_ramp`.

Three targets run a bench of `kapseg/bench.py` outside the sign-off configuration through `scripts/macro_run.py`, with the kit header of `scripts/blockrun.py`, in `build/macro/`:

| Target | What it runs |
|---|---|
| `make trim_scan` | at each process corner, all 16 codes of the analog part in turn at 27 °C and 3.3 V beside the code that the benches compute, and whether that code is the scan's nearest to 1.000 V |
| `make tc_mismatch` | `tc` at tt and 3.3 V on mismatch seeds 1 to 5, each part trimmed on its own with the same mismatch sample |
| `make wake_slow_ramp_macro` | a 10 ms AVDD ramp to 1.8 V at 125 °C on the whole macro with the controller, EN high: READY's time, VREF then and its error against its value 100 µs later |

The trim run draws mismatch as the macro does: kapseg/bench.py puts grounded copies of the instances that precede the analog part in the top level (the level shifters of EN and TRIM, and the DVDD sense) ahead of it, because ngspice draws each instance's mismatch in netlist order.

`make layout` draws `bgr_core` into `build/gds/bgr_core.gds`: it lists the IHP PCell variants that `ip/bgr_core.spice` needs, has KLayout generate them one at a time into `build/layout/pcells.gds` (KLayout and the kit's `libs.tech/klayout` are needed), and runs `layout/bgr_core.py`. `make layout_signoff` then runs `signoff run signoff/bgr_core.toml`, which judges the drawn core alone (DRC, LVS, extraction and its output current at the three corners), and `make doc/bgr_core_layout.png` redraws the picture below.

![bgr_core as drawn by layout/bgr_core.py: npn arrays and resistor strips on the right, MOS rows in tie rings on the left, the Miller capacitor over the PMOS rows, the Metal3 spine between](doc/bgr_core_layout.png)

| Path | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, and the top level `kapseg.spice` |
| `rtl/kapseg_ctrl.sv` | the controller, run in ngspice through d_cosim and Icarus |
| `benches/runs/` | the decks of the whole-macro benches, run by `kapseg/bench.py` |
| `benches/blocks/` | the block benches, run by `scripts/blockrun.py` |
| `kapseg/` | the benches' driver and the measurements (box TC, line regulation, settling, average current, trim choice, loop margins) |
| `scripts/gmid.py` | gm/ID and V_BE tables swept out of ngspice, for sizing |
| `layout/` | the layout script of `bgr_core` and the KLayout script that makes its PCells |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block descriptions and their results (`doc/blocks/`), every bench's figures (`doc/results.md`), the design review and the failure notes |
