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

Every bench of the macro simulates `bgr_core` as drawn and extracted (capacitance only, with the coupling capacitors under 1 fF moved to ground by `scripts/reduce_extraction.py`) and every other cell from its schematic. The corners are tt (3.3 V, 27 °C), slow_cold (ss, 1.8 V, −40 °C, wcs passives) and fast_hot (ff, 3.6 V, 125 °C, bcs passives); rows with their own supply or temperature say so. Every bench but the spread's trims its own part first, as a tester would: a separate ngspice run of the analog part alone (no controller, no level shifters) at 27 °C and 3.3 V starts the part with 2 pF on VREF and holds codes 0, 8 and 15 in turn, each sampled once VREF has moved less than 0.1 mV over 2 µs. R1's trim segments are binary, so VREF(code) = a + b / (c0 − code), and the three values fix a, b and c0. The bench takes the code whose predicted VREF is nearest 1.000 V, prints it as `trim_code` and keeps it at every supply and temperature of its own run, as a part is trimmed once. No bench reads what another wrote. The spread is taken at code 8.

`tc` takes each of its nine temperatures from a short run of the macro in which the controller's instance is replaced by kit cells on DVDD (AND and NOR gates), so that the comparators' word reaches the units through `level_down` and `level_up` as the controller sets it once settled; the units are released at 30 µs, where the controller's hold-off ends. Each run stops once VREF has moved less than 16 µV over 5 µs and no unit has switched for 10 µs (ngspice's stop and resume inside one run). One whole-macro wake-up with the controller at 125 °C, where three units are on, must give the same word and a VREF within 0.1 mV (own rows tc_macro_word and tc_macro_vref). Outside CI, `make tc_compare` held the short runs against the whole-macro points of the former bench on the core of 175cb0c: within 0.051 mV at all nine temperatures at tt, and within 0.018 mV at eight of nine at slow_cold, 1.8 V, where at −5 °C the whole macro's controller keeps unit 2 on and reads 0.152 mV lower (doc/results.md). `spread` and `line` run the same top level (ctrl_settled in `benches/runs/ctrl_settled.spice`): a spread sample holds CLK low, so every unit stays off as the controller keeps them without a clock, and `line` releases the units at 30 µs and then steps AVDD. Any deck that holds the controller's XSPICE devices makes ngspice lower its truncation tolerance (`trtol`) from 7 to 1, so these decks take fewer time points: run by hand on the tree of e66034a with these decks, spread samples 1 and 2 at tt read 0.970552 and 0.979280 V (0.970551 and 0.979280 V on the whole macro in the sign-off run on 6eceace) at 146 and 157 CPU s, and `line` read 0.999650, 0.998569, 0.998741 and 0.998686 V at tt (0.999650, 0.998569, 0.998746 and 0.998693 V) and took 517 CPU s at slow_cold, where the whole-macro deck had run 35 minutes on Sparse before a time reversal in `d_cosim` started it again. Every transient is solved by KLU, every spread sample runs until VREF has settled, and every ngspice run prints its solver counts (doc/failures/bench-cost.md).

Figures from the clean-clone CI run (`.ci/run`, empty `HOME`) on the tree of 43f9352: `signoff run signoff/kapseg.toml` ended in SIGNOFF OPEN, with every row met but the three on the pending list (wake_peak, startup_peak, loop_operating_points), and the planted faults were caught. `doc/results.md` has every figure and the CPU table of the later clean-clone CI run on c7c76fa (74 minutes, 28,834 CPU s in the benches), in which the same rows are met and the same three are not, and the new row wake_ramp_held below is not met either. Two values in a cell are at AVDD 1.8 and 3.6 V unless the row says otherwise.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, VREF after the second READY | 0.995 to 1.005 V | 0.99771 V | | | met |
| function | 0.99 to 1.01 V | 0.99771 V | 1.00166 V | 1.00251 V | met |
| tc, box method, −40 to 125 °C | 20 ppm/°C | 9.22 / 4.44 | 5.33 / 5.07 | 8.94 / 14.56 | met |
| tc_typical_stretch (3.3 V) | 8 ppm/°C | 4.61 | | | met (stretch) |
| tc_macro_word / tc_macro_vref at 125 °C (own rows) | 0 / 0.1 mV | 0 and 0.004 mV / 0 and 0.004 mV | 0 and 0.003 mV / 0 and 0.019 mV | 0 and 0.018 mV / 0 and 0.000 mV | met |
| spread, sigma/mean at code 8, 30 seeds | 1.5 % | 1.28 % (samples settled to 0.019 to 0.042 mV over 5 µs) | | | met |
| line, 1.8 to 3.6 V | 0.4 %/V | 0.111 (0.030 settled, by hand) | 0.007 (0.055 settled, by hand) | 0.238 (0.117 settled, by hand) | met |
| iq, READY high | 7 µA | 6.31 µA | | | met |
| power_down, 3.6 V, 125 °C, EN low / DVDD lost | 100 nA | 18.0 / 10.0 nA | 15.6 / 7.2 nA | 29.2 / 21.3 nA | met |
| wake, EN to READY, first / second wake-up | 60 µs | 45.5 / 40.5 µs | 57.5 / 57.5 µs | 42.5 / 42.5 µs | met |
| wake_settled, first / second / 100 µs ramp | 0.2 % | 0.004 / 0.012 / 0.030 % | 0.023 / 0.022 / 0.024 % | 0.012 / 0.020 / 0.076 % | met |
| wake_peak (own row), first / second / ramp | 1.05 V | 1.126 / 1.159 / 1.037 V | 1.118 / 1.131 / 1.085 V | 1.081 / 1.058 / 1.008 V | not met, listed |
| startup_peak (own row), 1 µs / 100 µs ramp | 1.05 V | 1.058 / 1.054, 1.146 / 1.039 V | 1.122 / 1.085, 1.172 / 1.088 V | 1.040 / 1.000, 1.388 / 1.008 V | not met, listed |
| loop_phase_margin | 45° | 64.4° | 61.3° | 68.5° | met |
| loop_gain_margin | 10 dB | 28.2 dB | 24.2 dB | 32.7 dB | met |
| loop_operating_points (own row) | exactly 1 | 3 | 5 | 1 | not met, listed |
| slow_ramp_settled (own row, 10 ms ramp to 1.8 V, 125 °C) | 0.2 % | 0.054 % | 0.038 % | 0.073 % | met |
| model, largest \|model − transistors\| | 1 mV | 0.125 mV | 0.283 mV | 0.135 mV | met |

Row wake_ramp_held (own row, added after that run) holds VREF from READY's rise until 100 µs after the end of a 100 µs and a 200 µs AVDD ramp with EN high: `signoff sim signoff/kapseg.toml wake` on 0e4ec85, extracted core, read 12.61 / 6.13 % at tt, 0.032 / 0.032 % at slow_cold and 15.26 / 7.48 % at fast_hot against 0.2 %, not met and listed (doc/failures/ramp-end-dip.md).

At AVDD 1.8 V and 125 °C with each corner's transistors and passives, a crossing that the three corners leave out, `signoff sim signoff/kapseg.toml wake --at vdd=1.8 --at temp=125` on 54ae50c, extracted core, read READY within 43.5 to 54.5 µs and VREF's error at READY up to 0.837 % (tt), 4.944 % (ss, on the 100 µs ramp) and 0.132 % (ff) against 0.2 %. This crossing is not in CI, since as two rows it took the clean-clone CI run past the landing's limit of 120 minutes, and it is listed as wake_hot_low_supply (doc/failures/wake-hot-low-supply.md).

The gain margin is taken where the phase never reaches −180° in the sweep: the distance from 0 dB of the highest peak of the loop gain after the unity crossing. The controller's bench (206 cases, 0 failures, 0 unknown outputs after reset) and its flow (setup slack 992.5 ns, hold 0.298 / 0.064 ns, no violations) read as before. The benches took 46,038 CPU s in this run (the spec check 6,247 s of wall time), far above the budget of 18,000 (listed as ci_time). That run's `line` read VREF while it still recovered from each supply ramp (2.3 mV at tt and 4.4 mV at fast_hot over its windows); the bench now holds each supply 90 µs, prints each window's span and fails above 0.1 mV, and by hand read 0.030 %/V at tt and 0.117 %/V at fast_hot with every span under 0.001 mV (doc/failures/line-unsettled-steps.md), and the whole run about 118 minutes against the landing's limit of 120. Since that run `startup` and `wake`'s AVDD ramp also start DVDD at 0 V, so that KLU solves them at slow_cold, where Sparse took 4,794 CPU s for `startup` (by hand: 1,386 s, with VREF 0.63 mV higher, doc/failures/solver-dependent-vref-cold.md).

![Wake-up at tt: VREF and READY, EN rising at 1 µs and again at 120 µs](doc/wakeup.png)

The wake-up above is the `func` run at tt of the CI run on ec82b29, before the start-up's rework.

The OTA was reworked so that the first stage's two outputs sit at the same voltage: its systematic offset is at most 26.8 µV at the three corners, 1.8 and 3.6 V, −40, 45 and 125 °C (was up to 500 µV) (doc/blocks/core.md). With the offset's hot-end droop gone VREF tilted upward after the 27 °C trim, most at fast_hot (38.4 ppm/°C); the drawn core lands about 6 mV lower at a code than the schematic, so the PTAT trim left a slope. The ladder's top resistor went from 791.3 to 797.6 µm, so the trim takes out about 4 mV of PTAT, and `tc` is met at every corner and supply, at most 14.56 ppm/°C (doc/failures/tc-fast-hot-tilt.md); its margin rests on where each corner's trim code lands. The start-up's rework removed the overshoot on the schematic core with its start-up and ladder (doc/blocks/startup.md), but the whole macro on the extracted core still peaks at 1.04 to 1.39 V: the layout's coupling capacitors among the OTA's nets make the peak (doc/failures/wake-peak-extracted-coupling.md, listed). The design failures met so far, with their causes and fixes, are in `doc/failures/`, and the review of the plan is in `doc/design_review.rst`.

The drawn core is 290.3 × 222.5 µm (64,606 µm², `signoff run signoff/bgr_core.toml` on the tree of 6eceace); it passed DRC, LVS and its own row of output current at the three corners, with SIGNOFF PASS, and the planted layout fault was caught.

## Sign-off

The project needs `signoff`, the sign-off command installed on every machine, which simulates the benches at every corner and holds each figure to the specification's limits in `signoff/kapseg.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Setup and use

On a fresh machine with the kit under `$PDK_ROOT`, ngspice, Icarus Verilog, OpenVAF, KLayout, Yosys, OpenROAD and `signoff` on the PATH, and OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default):

```
make sim
make test
```

Both first install the Python packages they use (gdstk, numpy, matplotlib, pytest) with pip. `make sim` runs the whole circuit at tt, prints VREF, the READY time and the AVDD current, and writes `build/wakeup.png`. `make test` runs the pytest tests and then `signoff run signoff/bgr_core.toml` (the drawn core alone) and `signoff run signoff/kapseg.toml` (the whole macro), and is what `.ci/run` calls after printing `signoff/pending`; it took 76 min 36 s on 8 cores in the CI run on f0f536e, the run on ec82b29, with the model bench, the controller's bench and the flow, about 98 min, and the clean-clone run on 43f9352 about 118 min. Longer sweeps are their own targets: `make tc`, `make spread`, `make wake_corners`, `make core_tc` (the analog part over temperature with the units off), `make blocks` (every block bench at the nine crossings of process, supply and temperature) and `make slow_ramp`. `make model` runs the model bench at the three corners, and `make model_sweeps` then takes the fitted models through 1 K sweeps and a thousand mismatch samples (doc/model.md). `make logic` runs the controller's SystemVerilog bench and reset test (doc/controller.md), and `make flow` takes the controller through the stock OpenROAD flow (doc/flow.md).

These targets run a bench of `kapseg/bench.py` outside the sign-off configuration through `scripts/macro_run.py`, with the kit header of `scripts/blockrun.py` and the core's extracted netlist, in `build/macro/` (folders in lower case, as ngspice lowercases the controller's path), and write its figures to `figures.txt` there:

| Target | What it runs |
|---|---|
| `make trim_scan` | at each process corner, all 16 codes of the analog part in turn at 27 °C and 3.3 V beside the code that the benches compute, and whether that code is the scan's nearest to 1.000 V |
| `make tc_compare` | `tc` at tt and at slow_cold, 1.8 V, against the whole-macro points that the former bench recorded on the core of f0f536e (`tests/cases/tc/`), temperature by temperature (`scripts/tc_compare.py`) |
| `make -j2 startup_seeds` | the core with its start-up and ladder (`benches/blocks/core_start.sp`) on the 30 mismatch seeds of the spread row at tt and slow_cold, into `build/startup_seeds_CROSSING.txt` |
| `make -j5 tc_mismatch` | `tc` at tt and 3.3 V on mismatch seeds 1 to 5, each part trimmed on its own with the same mismatch sample |
| `make tc_r2_plus3` | `tc` at tt and 3.3 V on a schematic copy of `bgr_core` with R2 3 % longer (`scripts/scale_param.py`), to show the slope that a 27 °C trim cannot hide |
| `make ramp_ac` | at each process corner and its temperature, 3.3 V, an AC run of VREF against AVDD at the closed loop's operating point: the offset that VREF holds while AVDD ramps as in the wake bench's ramp case (0 to 3.3 V in 100 µs), and the OTA's input offset on the same ramp |
| `make wake_slow_ramp_macro` | a 10 ms AVDD ramp to 1.8 V at 125 °C on the whole macro with the controller, EN high: READY's time, VREF then and its error against its value 100 µs later |

The trim run draws mismatch as the macro does: kapseg/bench.py puts grounded copies of the instances that precede the analog part in the top level (the level shifters of EN and TRIM, and the DVDD sense) ahead of it, because ngspice draws each instance's mismatch in netlist order.

`make extraction` (which `make sim` and `make test` call) draws the core and writes the reduced extraction that the macro's benches simulate. `make layout` draws `bgr_core` into `build/gds/bgr_core.gds`: it lists the IHP PCell variants that `ip/bgr_core.spice` needs, has KLayout generate them one at a time into `build/layout/pcells.gds` (KLayout and the kit's `libs.tech/klayout` are needed), and runs `layout/bgr_core.py`. `make layout_signoff` then runs `signoff run signoff/bgr_core.toml`, which judges the drawn core alone (DRC, LVS, extraction and its output current at the three corners), and `make doc/bgr_core_layout.png` redraws the picture below.

![bgr_core as drawn by layout/bgr_core.py: resistor strips and npn arrays on the left, MOS rows in tie rings on the right, the MIM capacitors of the compensation, its ramp twin and the power-on reset below the MOS rows, the Metal3 spine between](doc/bgr_core_layout.png)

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
