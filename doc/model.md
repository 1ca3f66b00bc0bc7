# Behavioural model

`model/kapseg.va` is a Verilog-A model of the whole macro with the macro's own pins, compiled with OpenVAF and run in ngspice as an OSDI device. It gives VREF against temperature, AVDD and the trim code, and the wake-up as a continuous response to EN. It has no events: the comparators' hysteresis is a static band in temperature, and READY is the level of a ramp that counts the controller's cycles. We use it for what is too long for transistors, such as 1 K temperature sweeps and a thousand mismatch samples.

## Equations

The model follows the core's own nodes. V_BE is Q1's unit npn on node A, the B branch adds the OTA's offset as B sees it, and the voltage across R1 (node E2) is ΔV_BE of the 1:8 pair with what the loop adds to it. The two output units of the mirror carry both branch currents into the ladder, so VREF is a weighted sum of V(B) (through R2) and V(R1) (through R1).

| Quantity | Equation | Parameters |
|---|---|---|
| V_BE of Q1 | V_G0 − (V_G0 − V_BE0) T/T0 − XTI V_T ln(T/T0) | vg0, vbe0, xti |
| V(B) | V_BE + os0 + os2 (T − T0)² | os0, os2 |
| V(R1) | n V_T ln 8 + ptat_offset + ptat_bow (T − T0)² | ptat_n, ptat_offset, ptat_bow |
| trim | R1(code) / R1(code_fit) = 1 − trim_step (code − code_fit) | code_fit, trim_step |
| core and ladder | gain_vbe V(B) + gain_ptat V(R1) R1(code_fit)/R1(code) + offset | gain_vbe, gain_ptat, offset |
| supply | + line (AVDD − vdd_fit) + line2 (AVDD − vdd_fit)² | line, line2 |
| unit k (hot) | I_k = max(0, gp_k V(R1) R1(code_fit)/R1(code) − gc_k V(B)), a cold unit the negative inside | gp1..gp6, gc1..gc6 |
| enable of unit k | 0 to 1 across the band from tdown_k to tup_k, rising with temperature for a hot unit and falling for a cold one | tdown1..tdown6, tup1..tup6 |
| VREF | (core + supply + RC(T) Σ e_k I_k) × the output's settling | rc0, rc_tc1, rc_tc2 |
| wake-up | two equal first-order lags from EN; READY when a ramp from EN reaches t_core_ok + ready_cycles × 1 µs | tau_core, tau_out, t_core_ok, ready_cycles |

T0 is 300.15 K. The trim code is read from the TRIM pins against half of DVDD, and EN the same way. RC is the ladder's correction resistor, and the units' currents are the steps of VREF that they cause divided by RC, so the model's unit currents are in amperes.

## Fitting

The `model` bench (`python3 -m kapseg.model`, a command bench in `signoff/kapseg.toml`) fits every parameter at its corner, from runs that it makes itself:

| Run | Deck | What it gives |
|---|---|---|
| the 27 °C trim search, as every bench makes it | `trim.sp` | the trim code, and VREF at codes 0, 8 and 15 for trim_step |
| the analog part at eleven temperatures (−40 to 125 °C), units off, then one group on together and off again one by one | `model_core.sp` | VREF, V(A), V(B), V(R1), the V_BE tap and the six ladder taps; each unit's step of VREF; `core_ok`'s time and VREF's settling after PD falls |
| the ladder alone over temperature | `model_devices.sp` | RC(T) |
| three comparators at a time at −14 and 102 °C, INP swept slowly around each one's tap | `model_comparator.sp` | each comparator's rising and falling trip |
| the analog part at the corner's temperature, AVDD 1.8, 2.4, 3.0 and 3.6 V | `model_line.sp` | line and line2 |

Each threshold is the temperature where the V_BE tap less its ladder tap (a quadratic fit over the eleven temperatures) equals the comparator's trip, the falling trip giving tup and the rising trip tdown. The units are turned off in the reverse of the order in which the comparators add them, so every state on the way is one that a segment holds, and the step that a unit takes is the one it takes in the part. A unit with one measured step above 1 nA is fitted with its zero at its comparator's threshold, and a unit without any is left at zero current. The wake-up parameters make the model's VREF come within 0.2 % when the analog part's does after PD falls, and ready_cycles (36.5) is counted from the controller's parameters: two cycles of reset synchroniser, 20 of hold-off, two equal samples and 12 of settling, plus half a cycle of clock phase.

The bench then sweeps the fitted model from −40 to 125 °C in 1 K steps at the trim code, runs the whole macro on transistors (extracted core, controller in d_cosim) at −40, −21, 27, 108 and 125 °C as the `tc` bench does, and prints the largest difference as `error_mv`, the figure of row `model`. The fit's functions are in `kapseg/fit.py`, with their tests in `tests/test_fit.py`.

## Results

### Against the transistors

From the `model` bench in the CI run on ec82b29 (extracted core, each corner at its own supply):

Each cell gives the transistors, then the model.

| Corner | trim code | −40 °C | −21 °C | 27 °C | 108 °C | 125 °C | largest difference | model TC | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 0.99922 / 0.99905 V | 0.99958 / 0.99970 V | 1.00057 / 1.00062 V | 0.99953 / 0.99965 V | 0.99914 / 0.99928 V | 0.173 mV | 10.40 ppm/°C | 2,528 |
| slow_cold | 8 | 0.99803 / 0.99780 V | 0.99850 / 0.99854 V | 0.99916 / 0.99928 V | 0.99697 / 0.99696 V | 0.99583 / 0.99621 V | 0.379 mV | 18.69 ppm/°C | 2,804 |
| fast_hot | 9 | 0.99584 / 0.99568 V | 0.99586 / 0.99593 V | 0.99599 / 0.99593 V | 0.99364 / 0.99407 V | 0.99373 / 0.99355 V | 0.427 mV | 14.50 ppm/°C | 1,832 |

The fitted thresholds at tt are -27.9, -14.1, 3.9, 86.3, 102.5, 115.0 °C for C1 to C6, with bands of 1.74 to 2.71 K over the corners. READY comes 42.4, 47.7 and 43.2 µs after EN in the model, against the `wake` bench's first wake-up.

The fit's residuals are at most about 0.25 mV on every part (the bench's notes), and the largest differences sit at the ends, where the units act. At tt, −40 °C, part of it is the step of unit 1 described below.

With the planted ladder fault (`tests/faults/ladder_top_digit.patch`, the ladder's top resistor 6.3 % short) applied to a copy, the bench at tt (`signoff sim signoff/kapseg.toml model --corner tt`, tree of b192041 with the patch) trimmed to code 15 and followed the transistors within 0.187 mV: VREF 0.9767 V at 27 °C against 0.9766 V, the thresholds about 12 K colder (C1 at −40.2 °C against −27.9 °C) and a box TC of 144 ppm/°C. Row function_typical catches that fault, since the trim cannot take it back.

### Sweeps

`make model_sweeps` runs `scripts/model_sweeps.py` on the fitted models of a model run. Its 1 K sweeps at every supply, on the models of the CI run on ec82b29:

| corner | AVDD (V) | code | VREF at 27 C (V) | TC, box (ppm/C) |
|---|---|---|---|---|
| tt | 1.8 | 9 | 1.00087 | 10.40 |
| tt | 2.4 | 9 | 1.00131 | 10.40 |
| tt | 3 | 9 | 1.00103 | 10.40 |
| tt | 3.3 | 9 | 1.00062 | 10.41 |
| tt | 3.6 | 9 | 1.00004 | 10.41 |
| slow_cold | 1.8 | 8 | 0.99928 | 18.69 |
| slow_cold | 2.4 | 8 | 0.99932 | 18.69 |
| slow_cold | 3 | 8 | 0.99920 | 18.69 |
| slow_cold | 3.3 | 8 | 0.99907 | 18.70 |
| slow_cold | 3.6 | 8 | 0.99890 | 18.70 |
| fast_hot | 1.8 | 9 | 0.99801 | 14.47 |
| fast_hot | 2.4 | 9 | 0.99977 | 14.44 |
| fast_hot | 3 | 9 | 0.99908 | 14.45 |
| fast_hot | 3.3 | 9 | 0.99781 | 14.47 |
| fast_hot | 3.6 | 9 | 0.99593 | 14.50 |

The supply term is fitted at each corner's own temperature from start-ups at 1.8, 2.4, 3.0 and 3.6 V and applied at every temperature. The `tc` bench's runs at 1.8 and 3.6 V show that this is not enough away from the corner's own supply: there the model differs from the transistors by up to about 1.5 mV (fast_hot at 1.8 V, and the hot end at 3.6 V at tt), where the part's sensitivity to AVDD changes with temperature (`doc/datasheet_tc.png`, points against lines). Row model holds the model at each corner's own supply only, and the model's 1 K sweeps at other supplies carry that error.

### Mismatch

The spread and the trimmed TC over many parts come from shifts of the model's parameters on ten mismatch seeds of `benches/blocks/core_tc.sp` (schematic, tt, 3.3 V, code 9, at −40, 27 and 125 °C, by `scripts/blockrun.py`, on the circuit of b192041): V_BE (vbe0), the offsets at B and across R1 (os0, ptat_offset, which carry the OTA's offset and the npn pair's ratio error), the two weights of the core and each comparator threshold through its ladder tap. A thousand parts are drawn from the seeds' own covariance with a fixed seed, each is trimmed at 27 °C and 3.3 V by the same three-code search as the benches, and its box TC is taken over the 1 K sweep. The comparators' own input offsets are not in these runs. The model under the shifts is the tt model that the model bench fitted in the CI run on b192041 (its supply terms, which these 3.3 V runs do not use, came from a line deck whose trim bits were wrong, fixed since).

| Shift | Sigma over the ten seeds |
|---|---|
| vbe0 (V_BE of Q1) | 2.14 mV |
| os0 (OTA offset at B) | 0.45 mV |
| ptat_offset (offset across R1: the OTA's offset and the npn pair's ratio) | 1.57 mV |
| gain_vbe, gain_ptat (relative) | 0.50 %, 0.33 % |
| thresholds C1 to C6 | 3.3 to 4.4 K |

| Over 1,000 parts | Value |
|---|---|
| spread before trim, sigma/mean at code 8 | 1.575 % |
| box TC after trim, median | 36.5 ppm/°C |
| box TC after trim, 95th percentile | 104.3 ppm/°C |
| box TC after trim, largest | 163.3 ppm/°C |
| parts above 20 ppm/°C | 73.9 % |
| parts trimmed to code 0 or 15 | 10 |

Each group of shifts alone, the others held at zero, on the same thousand draws (without mismatch the model reads 10.4 ppm/°C):

| Shifts alone | Spread before trim | TC median | TC 95th percentile |
|---|---|---|---|
| Q1's V_BE (vbe0) | 0.221 % | 12.15 ppm/°C | 15.99 ppm/°C |
| offsets at B and across R1 (os0, ptat_offset) | 1.413 % | 41.74 ppm/°C | 95.73 ppm/°C |
| core weights (gain_vbe, gain_ptat) | 0.333 % | 15.70 ppm/°C | 39.51 ppm/°C |
| thresholds | 0.000 % | 10.41 ppm/°C | 10.41 ppm/°C |

The thresholds' shifts change nothing, because each unit's current is zero near its own threshold wherever the comparator switches it.

The spread agrees with row spread (1.666 % on 30 seeds of the whole macro, CI run). The trimmed TC does not meet 20 ppm/°C on most parts. The largest shift is ptat_offset, the offset across R1 that the OTA's offset and the npn pair's ratio error both give (1.57 mV sigma), and a single trim of R1, which scales a PTAT current, cannot cancel an offset that is constant over temperature: 1.57 mV is 2.9 % of V(R1) at 27 °C, and leaves a tilt of about ±4 mV over the range once the trim has cancelled it at 27 °C. The five transistor parts of `make tc_mismatch` (different mismatch samples) read 5.9 to 39.4 ppm/°C, three of them above 20. This is listed in `signoff/pending` (tc_mismatch).


## What the model leaves out

- The first wake-up's overshoot. The part's VREF rises past 1.2 V at the start-up's hand-over and settles back in about 30 µs, while the model's rises monotonically and reaches 0.2 % at the same time. The fall at power-down (tau_off, 5 µs) is not fitted.
- The supply term is taken at the corner's temperature only, and is the same at every temperature.
- At −40 °C and tt, turning unit 1 off with units 2 and 3 on raises VREF by about 0.2 mV in the transistor run, a step that a unit's current, which is never negative, cannot give. This is most of the model's error at tt.
- Mismatch. The spread and the trimmed TC over many parts come from shifts of the parameters measured on mismatch seeds (`make model_sweeps`, below).
