# Kapseg datasheet

Kapseg is a 1.000 V voltage reference hard macro for IHP SG13G2, made to be switched off between bursts. A current-mode bandgap core drives a resistor ladder whose top is VREF. Six hysteretic comparators tell which of seven temperature segments the die is in, and in the outer segments PMOS correction units add a small current at the ladder's bottom, each zero at its own threshold, so VREF bends back without steps. A small controller on the 1.2 V supply holds the correction off while the core starts, accepts only thermometer codes from the comparators, sets the units and raises READY. A 4-bit PTAT trim is set once at test, at 27 °C.

```
 AVDD ──► bgr_core (npn 8:64, R1 + trim, R2, mirror, OTA) ──► ladder ──► VREF (2 pF max, no DC load)
              │ start-up, core_ok        │ V_BE tap   ▲ taps       ▲ RC node
              ▼                          ▼            │            │
 EN, CLK ──► kapseg_ctrl (DVDD) ◄── comparators x6 ───┘     units x6 ◄── enables
 TRIM[3:0] ──► R1 segments                                 READY ◄── kapseg_ctrl
```

Every figure below names the run that made it and whether it comes from the extracted layout of the core, the schematic, or the fitted model. In all of them the bandgap core with its OTA (`bgr_core`) is the drawn and extracted one, and every other cell is simulated from its schematic with estimated wire loads.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD | supply | 1.8 to 3.6 V | analog supply |
| DVDD | supply | 1.2 V ±10 % | controller and level-shifter inputs |
| VSS | ground | | one ground for both domains |
| EN | in | DVDD | high runs the macro; low is power-down and resets the controller |
| CLK | in | DVDD | 1 MHz while EN is high |
| TRIM[3:0] | in | DVDD | PTAT trim, static; code 8 is mid-scale, a higher code raises VREF |
| VREF | out | analog | 1.000 V at 27 °C after trim |
| READY | out | DVDD | high once VREF is within 0.2 % of its final value |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| AVDD | 1.8 | 3.6 | V |
| DVDD | 1.08 | 1.32 | V |
| Junction temperature | −40 | 125 | °C |
| CLK frequency while EN is high | 1 | 1 | MHz |
| Capacitance on VREF | | 2 | pF |
| DC current from VREF | | 0 | A |

DVDD must come up no later than AVDD. Until DVDD has first come up, the level shifters' latches are undriven and the AVDD current is not bounded by the power-down figures.

EN, CLK and TRIM must come from DVDD logic. The controller's hold-off and settling counts are sized for a 1 MHz clock, so a slower clock delays READY in proportion and a faster one may raise it before VREF has settled. VREF is the top of a 0.8 MΩ ladder fed by a current source, so it must drive only gates or a buffer.

## Electrical characteristics

AVDD at each corner's own supply unless stated (tt 3.3 V and 27 °C, slow_cold 1.8 V and −40 °C, fast_hot 3.6 V and 125 °C), DVDD 1.2, 1.08 and 1.32 V, 2 pF on VREF, trimmed at 27 °C and 3.3 V. Minimum and maximum are over the three corners, and typical is tt. Every figure is from the CI run on ec82b29 (`signoff run signoff/kapseg.toml`), extracted core, except where the source says otherwise. Those figures describe the core before its OTA, mirror and start-up were reworked; the reworked core's figures are in the README and in doc/results.md, and this sheet is not yet brought to them.

| Parameter | Conditions | Min | Typ | Max | Unit | Source (bench) |
|---|---|---|---|---|---|---|
| VREF | after the second READY | 0.99374 | 1.00057 | 1.00057 | V | func |
| Temperature coefficient, box | −40 to 125 °C, AVDD 1.8 and 3.6 V | 8.56 | 12.36 / 17.25 | 26.49 | ppm/°C | tc |
| Temperature coefficient, box | tt, 3.3 V | | 10.0 | | ppm/°C | tc |
| VREF spread before trim, sigma/mean | tt, code 8, 30 mismatch seeds | | 1.666 | | % | spread |
| Line regulation | AVDD 1.8 to 3.6 V | 0.033 | 0.070 | 0.196 | %/V | line |
| AVDD current, running | tt, 3.3 V, 27 °C, READY high | | 6.25 | | µA | iq |
| AVDD current, power-down | 3.6 V, 125 °C, EN low | 12.1 | 14.8 | 26.0 | nA | pd |
| AVDD current, DVDD lost | 3.6 V, 125 °C, EN high | 3.6 | 6.6 | 17.9 | nA | pd |
| EN rising to READY | first wake-up | 41.5 | 41.5 | 55.5 | µs | wake |
| EN rising to READY | after 20 µs of power-down | 40.5 | 40.5 | 50.5 | µs | wake |
| VREF error when READY rises | first, second wake-up, 100 µs AVDD ramp | 0.003 | 0.010 | 0.192 | % | wake |
| EN rising to READY, AVDD 1.8 V, 125 °C | first, second wake-up | 43.5 | 45.5 / 46.5 | 54.5 | µs | wake (`signoff sim` on 54ae50c, `--at vdd=1.8 --at temp=125`) |
| VREF error when READY rises, AVDD 1.8 V, 125 °C | first, second wake-up, 100 µs AVDD ramp | 0.007 | 0.837 | 4.944 | % | wake (same run) |
| Largest VREF error from READY's rise to 100 µs after an AVDD ramp's end, EN high | 100 µs and 200 µs ramps | 0.032 | 12.61 / 6.13 | 15.26 | % | wake (signoff sim on 0e4ec85) |
| VREF peak in the first wake-up | | 1.085 | 1.814 | 1.814 | V | wake |
| Core loop phase margin | | 53.7 | 54.5 | 61.0 | ° | loop |
| Core loop gain margin | | 12.7 | 14.2 | 20.7 | dB | loop |
| VREF after an AVDD ramp, EN high | 1 µs and 100 µs ramps, AVDD 1.8 and 3.6 V | 0.99373 | | 1.00053 | V | startup |
| Comparator thresholds C1 to C6 | tt | | -27.9, -14.1, 3.9, 86.3, 102.5, 115.0 | | °C | model (fitted from block runs) |
| Comparator hysteresis | | 1.74 | | 2.71 | K | model (fitted from block runs) |
| Model against transistors, largest VREF difference | −40, −21, 27, 108 and 125 °C | 0.173 | 0.173 | 0.427 | mV | model |
| Controller setup slack | 1 MHz, routed, slow and fast corners, 5 % derate | 992.5 | | | ns | flow |
| Controller hold slack | routed, slow and fast corners, 5 % derate | 0.064 | | | ns | flow |

The temperature coefficient misses its limit of 20 ppm/°C at slow_cold (20.56 and 26.49 ppm/°C at 1.8 and 3.6 V), and the spread misses 1.5 %; both are listed in `signoff/pending` with their attempts. On real parts the single trim at 27 °C leaves a tilt from the OTA's offset that the corners above do not show (below).

## Trim at test

The trim is set once per part, at 27 °C and AVDD 3.3 V, and kept at every supply and temperature. We find it the way every bench of the project does:

1. Run the part with EN high at codes 0, 8 and 15 in turn, and read VREF at each code once it has moved less than 0.1 mV in 2 µs (about 30 µs after the start and 20 µs after a code change).
2. R1's trim segments are binary, so VREF(code) = a + b / (c0 − code). The three readings fix a, b and c0.
3. Program the code whose predicted VREF is nearest 1.000 V on TRIM[3:0].

The step is about 6 mV near mid-scale, and codes 0 and 15 lie about 51 mV below and 42 mV above the typical code 9 (the 27 °C search of the CI run at tt). On the five mismatch parts of `make tc_mismatch` the search chose codes 6 to 12. `make trim_scan` measured all 16 codes at each process corner, and the computed code was the scan's nearest one at every corner.

## EN and READY

![Wake-up at tt: VREF and READY, EN rising at 1 µs and again at 120 µs](wakeup.png)

| Event | Time | Source |
|---|---|---|
| EN rises to `core_ok` | 5.1 to 11.3 µs | `wake`, extracted core |
| EN rises to READY, first wake-up | 41.5 µs (tt) to 55.5 µs (slow_cold) | `wake`, extracted core |
| EN rises to READY after 20 µs of power-down | 40.5 µs (tt) to 50.5 µs (slow_cold) | `wake`, extracted core |
| EN falls to READY low | asynchronous, within the gate delays | controller bench |

READY counts 36 CLK cycles after `core_ok` rises: two of reset synchroniser, 20 of hold-off, two equal comparator samples and 12 of settling. READY falls at once when EN falls, when `core_ok` drops or when DVDD is lost. CLK must run while EN is high. TRIM is read continuously, so it must be static.

## Application notes

**Load on VREF.** Put at most 2 pF on VREF and draw no DC current from it. An ADC reference input or an LDO's error amplifier should be driven through a buffer.

**Wait for READY.** VREF overshoots during the first wake-up, up to 1.81 V at tt and 1.52 V at fast_hot (`wake`, extracted core), at the start-up's hand-over to the loop, and it rises by 23 to 51 mV for a moment when EN falls. A circuit that uses VREF must ignore it until READY is high.

**Supply ramps.** With EN high while AVDD ramps, `core_ok` holds the controller in reset until the core regulates, and VREF is within 0.2 % when READY rises, on a 100 µs ramp (0.010 to 0.192 %) and on a 10 ms ramp to 1.8 V at 125 °C (0.048 to 0.091 % 36 µs after `core_ok`'s last rise, analog part alone). But on ramps of 100 µs or longer READY can rise before the ramp ends, and VREF then falls when AVDD stops, by up to 12.6 % (tt) and 15.3 % (fast_hot) below its final value with READY high, and takes more than 20 µs to come back within 0.2 % (row wake_ramp_held, not met; `signoff sim ... wake` on 0e4ec85, extracted core). The dip grows with the ramp's rate, about 0.3 % per mV/µs on the schematic core. Until it is mended, EN must rise only once AVDD is up. Near AVDD 1.73 V on a slow ramp `core_ok` may rise and fall once or twice before it stays high, and each fall restarts the controller.

**Power-down.** EN low takes the macro to at most 26 nA from AVDD at 3.6 V and 125 °C. If DVDD is lost while EN is high, after it has been up, `dvdd_sense` forces power-down on its own (at most 18 nA).

**Duty cycling.** The macro draws 6.25 µA from AVDD while running at tt (3.3 V, 27 °C). Between bursts EN can be low for any time; the first READY after it comes within 55.5 µs at every corner.

## Curves

VREF against temperature at each corner after the 27 °C trim: the transistor points of the `tc` bench (CI run) over the fitted model's 1 K sweep (`make model_sweeps` on the CI run's models). The model is held to the transistors at each corner's own supply (slow_cold at 1.8 V, fast_hot at 3.6 V); at the other supply it can be 1.5 mV off (doc/model.md).

![VREF against temperature](datasheet_tc.png)

VREF against AVDD at each corner's temperature (`line` bench):

![VREF against AVDD](datasheet_line.png)

VREF before trim on 30 mismatch seeds (`spread` bench):

![Spread](datasheet_spread.png)

The drawn core (288.7 × 166.7 µm) and the routed controller (115.7 × 115.7 µm):

![bgr_core](bgr_core_layout.png)

![kapseg_ctrl](kapseg_ctrl_layout.png)

## Known limits

- TC at slow_cold: 20.56 and 26.49 ppm/°C against 20 (CI run), because the OTA's systematic offset grows at hot there (doc/failures/tc-slow-cold-ota-offset.md).
- Spread: 1.666 % against 1.5 % on the 30 seeds of row spread (CI run).
- TC of real parts. Five mismatch parts at tt and 3.3 V, each trimmed on its own, read 5.9 to 39.4 ppm/°C (`make tc_mismatch`, extracted core), and the model's thousand parts have a median of 36.5 ppm/°C, with 74 % above 20 (doc/model.md). An offset across R1, from the OTA and the npn pair, which a PTAT trim at one temperature cannot cancel, is the largest term.
- At AVDD 1.8 V and 125 °C READY can rise before VREF is within 0.2 %: VREF was up to 0.84 % off at READY with typical transistors and 4.94 % with slow ones (the 100 µs AVDD ramp), while fast ones stay within 0.14 % (listed as wake_hot_low_supply, not benched in CI; doc/failures/wake-hot-low-supply.md).
- Wake-up stretch goal (25 µs) and TC stretch goal (8 ppm/°C at tt) are missed.
- VREF overshoots during the first wake-up (application notes).
