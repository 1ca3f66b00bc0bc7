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

Every bench of the macro simulates `bgr_core` as drawn and extracted (capacitance only, with the coupling capacitors under 1 fF moved to ground by `scripts/reduce_extraction.py`) and every other cell from its schematic. The corners are tt (3.3 V, 27 °C), slow_cold (ss, 1.8 V, −40 °C, wcs passives) and fast_hot (ff, 3.6 V, 125 °C, bcs passives); rows with their own supply or temperature say so. Every bench but the spread's trims its own part first, as a tester would: a separate ngspice run of the analog part alone (no controller, no level shifters) at 27 °C and 3.3 V starts the part with 2 pF on VREF and holds codes 0, 8 and 15 in turn, each sampled once VREF has moved less than 0.1 mV over 2 µs. R1's trim segments are binary, so VREF(code) = a + b / (c0 − code), and the three values fix a, b and c0. The bench takes the code whose predicted VREF is nearest 1.000 V, prints it as `trim_code` and keeps it at every supply and temperature of its own run, as a part is trimmed once. No bench reads what another wrote. The spread is taken at code 8. `doc/results.md` has every figure of every run, with the CPU seconds.

Figures from `signoff run` in `.ci/run` on commit ec82b29, on a clean clone (extracted core; 40,503 CPU seconds of bench commands on 8 cores). It ended in SIGNOFF OPEN, with exit 0, after about 98 minutes: 19 of 21 rows met, the two that failed (tc and spread) on the pending list, and all three planted faults of the macro caught. The datasheet, `doc/datasheet.md`, gives the same figures as minimum, typical and maximum, with the pins, the trim procedure, the wake-up timing and application notes. Two values in a cell are at AVDD 1.8 and 3.6 V unless the row says otherwise.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, VREF after the second READY | 0.995 to 1.005 V | 1.00057 V | | | met |
| function | 0.99 to 1.01 V | 1.00057 V | 0.99821 V | 0.99374 V | met |
| tc, box method, −40 to 125 °C | 20 ppm/°C | 12.36 / 17.25 | 20.56 / 26.49 | 8.56 / 14.20 | not met at slow_cold, listed |
| tc_typical_stretch (3.3 V) | 8 ppm/°C | 10.00 | | | missed (stretch), listed |
| spread, sigma/mean at code 8, 30 seeds | 1.5 % | 1.666 % | | | not met, listed (1.490 % on an earlier sample) |
| line, 1.8 to 3.6 V | 0.4 %/V | 0.070 | 0.033 | 0.196 | met |
| iq, READY high | 7 µA | 6.25 µA | | | met |
| power_down, 3.6 V, 125 °C, EN low / DVDD lost | 100 nA | 14.8 / 6.6 nA | 12.1 / 3.6 nA | 26.0 / 17.9 nA | met |
| wake, EN to READY, first / second wake-up | 60 µs | 41.5 / 40.5 µs | 55.5 / 50.5 µs | 42.5 / 43.5 µs | met |
| wake_stretch | 25 µs | 41.5 µs | 55.5 µs | 43.5 µs | missed (stretch), listed |
| wake_settled, first / second wake-up / 100 µs AVDD ramp | 0.2 % | 0.005 / 0.003 / 0.010 % | 0.022 / 0.022 / 0.022 % | 0.015 / 0.012 / 0.192 % | met |
| loop_phase_margin | 45° | 54.5° | 61.0° | 53.7° | met |
| loop_gain_margin | 10 dB | 14.2 dB | 12.7 dB | 20.7 dB | met |
| loop_operating_points (own row) | exactly 1 | 1 | 1 | 1 | met |
| startup, 1 µs and 100 µs AVDD ramps, EN high | 0.95 to 1.05 V | 0.9996 to 1.0005 V | 0.9980 to 0.9983 V | 0.9937 to 0.9959 V | met |
| slow_ramp_settled (own row, 10 ms ramp to 1.8 V, 125 °C) | 0.2 % | 0.069 % | 0.048 % | 0.091 % | met |
| model, largest \|VREF model − transistors\| at −40, −21, 27, 108, 125 °C | 1 mV | 0.173 mV | 0.379 mV | 0.427 mV | met |
| logic_bench, failures of the controller's SystemVerilog bench (206 cases) | 0 | 0 | | | met |
| logic_reset, X or Z outputs after reset in Icarus (2,239 checks) | 0 | 0 | | | met |
| flow_drc / flow_antenna, routed controller | 0 | 0 / 0 | | | met |
| flow_setup, slow / fast corner, 5 % derate | ≥ 0 ns | 992.52 / 992.81 ns | | | met |
| flow_hold, slow / fast corner, 5 % derate | ≥ 0 ns | 0.298 / 0.064 ns | | | met |

![Wake-up at tt: VREF and READY, EN rising at 1 µs and again at 120 µs](doc/wakeup.png)

The wake-up above is the `func` run at tt of the same CI run; VREF goes off the top of the plot. On the extracted core VREF peaks at 1.81 V (tt) and 1.52 V (fast_hot) in the first wake-up (`wake`), at the hand-over from the start-up's kick to the loop, and drops by 23 to 51 mV when EN falls; `wake` prints both, and a downstream LDO sees them before READY.

Not met on the extracted core, and listed in `signoff/pending` with their attempts: `tc` at slow_cold, where the OTA's systematic offset grows at hot (doc/failures/tc-slow-cold-ota-offset.md), and `spread`, which sits at about its limit: the same 30 seeds read 1.490, 1.625 and 1.666 % as the start-up's instances changed the mismatch draws (doc/failures/spread-ota-load-offset.md). On five mismatch parts at tt, each trimmed at 27 °C on its own, the box TC was 5.9 to 39.4 ppm/°C, three of them above 20 (`make tc_mismatch` at tt and 3.3 V on the tree of 8ac6d0b, extracted core; doc/results.md, listed). The design failures met so far, with their causes and fixes, are in `doc/failures/`, and the review of the plan is in `doc/design_review.rst`.

The drawn core is 288.7 × 166.7 µm (48,124 µm², `signoff run signoff/bgr_core.toml` in the CI run on ec82b29); in that run it passed DRC, LVS and its own row of output current at the three corners, with SIGNOFF PASS.

## Sign-off

The project needs `signoff`, the sign-off command installed on every machine, which simulates the benches at every corner and holds each figure to the specification's limits in `signoff/kapseg.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Setup and use

On a fresh machine with the kit under `$PDK_ROOT`, ngspice, Icarus Verilog, OpenVAF, KLayout, Yosys, OpenROAD and `signoff` on the PATH, and OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default):

```
make sim
make test
```

Both first install the Python packages they use (gdstk, numpy, matplotlib, pytest) with pip. `make sim` runs the whole circuit at tt, prints VREF, the READY time and the AVDD current, and writes `build/wakeup.png`. `make test` runs the pytest tests and then `signoff run signoff/bgr_core.toml` (the drawn core alone) and `signoff run signoff/kapseg.toml` (the whole macro), and is what `.ci/run` calls after printing `signoff/pending`; it took 76 min 36 s on 8 cores in the CI run on f0f536e, and the run on ec82b29, with the model bench, the controller's bench and the flow, about 98 min. Longer sweeps are their own targets: `make tc`, `make spread`, `make wake_corners`, `make core_tc` (the analog part over temperature with the units off), `make blocks` (every block bench at the nine crossings of process, supply and temperature) and `make slow_ramp`. `make model` runs the model bench at the three corners, and `make model_sweeps` then takes the fitted models through 1 K sweeps and a thousand mismatch samples (doc/model.md). `make logic` runs the controller's SystemVerilog bench and reset test (doc/controller.md), and `make flow` takes the controller through the stock OpenROAD flow (doc/flow.md).

These targets run a bench of `kapseg/bench.py` outside the sign-off configuration through `scripts/macro_run.py`, with the kit header of `scripts/blockrun.py` and the core's extracted netlist, in `build/macro/` (folders in lower case, as ngspice lowercases the controller's path), and write its figures to `figures.txt` there:

| Target | What it runs |
|---|---|
| `make trim_scan` | at each process corner, all 16 codes of the analog part in turn at 27 °C and 3.3 V beside the code that the benches compute, and whether that code is the scan's nearest to 1.000 V |
| `make -j5 tc_mismatch` | `tc` at tt and 3.3 V on mismatch seeds 1 to 5, each part trimmed on its own with the same mismatch sample |
| `make tc_r2_plus3` | `tc` at tt and 3.3 V on a schematic copy of `bgr_core` with R2 3 % longer (`scripts/scale_param.py`), to show the slope that a 27 °C trim cannot hide |
| `make ramp_ac` | at each process corner and its temperature, 3.3 V, an AC run of VREF against AVDD at the closed loop's operating point: the offset that VREF holds while AVDD ramps as in the wake bench's ramp case (0 to 3.3 V in 100 µs), and the OTA's input offset on the same ramp |
| `make wake_slow_ramp_macro` | a 10 ms AVDD ramp to 1.8 V at 125 °C on the whole macro with the controller, EN high: READY's time, VREF then and its error against its value 100 µs later |

The trim run draws mismatch as the macro does: kapseg/bench.py puts grounded copies of the instances that precede the analog part in the top level (the level shifters of EN and TRIM, and the DVDD sense) ahead of it, because ngspice draws each instance's mismatch in netlist order.

`make extraction` (which `make sim` and `make test` call) draws the core and writes the reduced extraction that the macro's benches simulate. `make layout` draws `bgr_core` into `build/gds/bgr_core.gds`: it lists the IHP PCell variants that `ip/bgr_core.spice` needs, has KLayout generate them one at a time into `build/layout/pcells.gds` (KLayout and the kit's `libs.tech/klayout` are needed), and runs `layout/bgr_core.py`. `make layout_signoff` then runs `signoff run signoff/bgr_core.toml`, which judges the drawn core alone (DRC, LVS, extraction and its output current at the three corners), and `make doc/bgr_core_layout.png` redraws the picture below.

![bgr_core as drawn by layout/bgr_core.py: npn arrays and resistor strips on the right, MOS rows in tie rings on the left, the Miller capacitor and the ramp compensation capacitor over the PMOS rows, the Metal3 spine between](doc/bgr_core_layout.png)

| Path | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, and the top level `kapseg.spice` |
| `rtl/kapseg_ctrl.sv` | the controller, run in ngspice through d_cosim and Icarus |
| `model/kapseg.va` | the behavioural model of the macro, compiled with OpenVAF, and `kapseg/fit.py`, `kapseg/model.py`, which fit it and hold it against the transistors |
| `benches/logic/` | the controller's self-checking SystemVerilog bench and its Icarus reset test, run by `kapseg/logic.py` |
| `flow/kapseg_ctrl/` | the controller's design files for the stock OpenROAD flow, run by `scripts/flow.py` |
| `benches/runs/` | the decks of the whole-macro benches, run by `kapseg/bench.py` |
| `benches/blocks/` | the block benches, run by `scripts/blockrun.py` |
| `kapseg/` | the benches' driver and the measurements (box TC, line regulation, settling, average current, trim choice, loop margins, the ramp term of a low-frequency response) |
| `scripts/gmid.py` | gm/ID and V_BE tables swept out of ngspice, for sizing |
| `layout/` | the layout script of `bgr_core` and the KLayout script that makes its PCells |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet (`doc/datasheet.md`), the model, the controller and its flow, block descriptions and their results (`doc/blocks/`), every bench's figures (`doc/results.md`), the design review and the failure notes |
