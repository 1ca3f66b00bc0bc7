# Core, start-up, ladder and units

`bgr_core` is a current-mode bandgap. Q1 (8 unit npn13G2) and Q2 (64 units, standing on R1) are diode connected, and each branch also feeds R2 to VSS, so the PMOS mirror (8/16 µm per branch, two units for the output) carries I_PTAT + I_CTAT. R1 sits between Q2 and VSS and is trimmed by four binary rppd segments with NMOS switches that see 0 to 60 mV, one LSB being about 6 mV of VREF. Q3 copies I_PTAT into the diode VPT for the units, and Q4 copies Q1 into the detector's diode VPD. Every resistor that sets VREF is rppd, 0.5 µm wide.

The OTA that forces the R2 taps equal is a PMOS-input folded cascode followed by a PMOS common-source stage. The pair (64/8 µm, gm/ID about 22) folds into NMOS sinks (3.6/90 µm) and a PMOS mirror load (6/60 µm), both at a gm/ID of 4.3 to 4.7, so that their mismatch reaches the input scaled down by five. The first-stage output sits at AVDD minus VSG of the second stage's PMOS, so the Miller capacitor (2.4 pF MIM, with 514 kΩ of rppd on the second stage's side) joins two AVDD-referred nodes and a supply ramp drives no current into the first stage. Three choices keep the stage working over the whole range of the mirror gate:

- the tail is a copy of the sinks' own bias (VBN), through a small NMOS and a PMOS mirror, so the pair can never push more current into a fold node than its sink takes, not even while VBN charges at wake-up (doc/failures/ota-bias-lag.md);
- the cascodes' gates sit on the pair's common source, so each side of the pair has VGS of a cascode across it and stays in saturation at any current (doc/failures/ota-fold-high-current.md);
- the second stage's sink is another copy of VBN, so its current follows the core current and not AVDD (doc/failures/ramp-second-stage-bias.md).

VBN itself is half a mirror unit into a small NMOS diode. Its sinks' gates are the only large devices on it.

`startup` holds `core_ok` low and fires the kick while the core is off. A reference leg (8 MΩ of rhigh into an NMOS diode, 0.1 µA at 1.8 V to 0.35 µA at 3.6 V) biases the detector, which compares the Q1 copy with 1/32 of a VG copy. While the detector reads "off", the kick sinks from VG three reference legs plus twenty times the amount by which one reference leg exceeds a copy of half a mirror unit, so its large part fades out as the mirror approaches its operating point instead of waiting for the detector, which sees the core only through node A. Meanwhile OTA is held by a wide PMOS diode a little above the point where the second stage's PMOS conducts, the kick feeds the OTA's sink bias and the cascode bias of Q3 and Q4, and a floor of a third of a reference leg sits under VBN until `core_ok`. From the kick's end until `core_ok` a PMOS diode keeps OTA within a threshold of VG, so the first stage has little to slew (doc/failures/startup-overshoot.md). `core_ok` also waits for two checks: a copy of the second stage's PMOS must conduct (the loop holds VG), and a PMOS from VG to IOUT must not (the output mirror has headroom).

The ladder (about 800 kΩ of rppd with six taps) makes VREF from IOUT, and its bottom resistor RC (40 kΩ) takes the units' current. Each unit subtracts ratioed copies of I_PTAT (from VPT) and of the total (from VGU) and mirrors the positive remainder into RC, so its current is zero at its own threshold. VGU is the units' own copy of the mirror gate (a quarter-size mirror unit through an NMOS mirror into a diode), because a unit that switches kicks the gates it hangs on, and on VG that moved VREF by 9 mV for 15 µs (doc/failures/unit-switch-kick.md).

## Ports

| Subcircuit | Ports |
|---|---|
| `bgr_core` | IOUT VG VGA VPT VPD VCAS VBT OTA VBN TRIM_H0..3 PD PDB AVDD VSS |
| `startup` | VG VPD VCAS OTA VBN IOUT CORE_OK PD PDB AVDD VSS |
| `ladder` | VREF T1..T6 VRC VSS |
| `unit_cold`, `unit_hot` | EN ENB VPT VG OUT AVDD VSS, with the copy sizes as parameters |

## Layout

`layout/bgr_core.py` draws the core with its OTA from the schematic itself: it reads every device, size and net of `ip/bgr_core.spice`, places each group by rules of its own and wires it on straight tracks, with no router. The Q1 and Q2 units form a common-centroid array inside a ring of A-side dummies, beside a second array of Q3, Q4 and the output leakage twin. The mirror and tail devices are interdigitated, the pair is ABBA in two rows, and R1 and R2 are interleaved unit strips with dummies. The block is 288 × 165 µm (47,583 µm²) and passes DRC, LVS and its own row in `signoff/bgr_core.toml`. Every bench of `signoff/kapseg.toml` simulates its extracted layout, capacitance only.

![bgr_core layout](../bgr_core_layout.png)

## Results

The figures are from the schematic. Block benches ran with `scripts/blockrun.py` at the crossings named (tt 3.3 V 27 °C, slow_cold ss 1.8 V −40 °C, slow_cold_hv ss 3.6 V −40 °C, fast_hot ff 3.6 V 125 °C, fast_hot_lv ff 1.8 V 125 °C), and the sweeps with `scripts/core_tc.py`.

The block runs below are the `make blocks` set (50 runs of `scripts/blockrun.py`, six at a time) on the circuit of commit 71aee55.

Start-up of the core with the start-up block and the ladder (`core_start.sp`, PD released after AVDD is up, units off, code 8), VREF averaged over 35 to 40 µs:

| Crossing | VREF | `core_ok` |
|---|---|---|
| tt, 3.3 V, 27 °C | 1.0020 V | 8.0 µs |
| slow_cold, 1.8 V, −40 °C | 0.8836 V, still rising | 32.8 µs |
| slow_cold_hv, 3.6 V, −40 °C | 1.0035 V | 2.7 µs |
| fast_hot, 3.6 V, 125 °C | 0.9978 V | 4.6 µs |
| fast_hot_lv, 1.8 V, 125 °C | 0.9968 V | 9.7 µs |

At slow_cold and 1.8 V the kick is weakest (about 0.1 µA), so the core takes longer than the 40 µs of this bench to settle. The whole macro still has READY at 54.5 µs there with VREF settled (row wake).

Release of `core_ok` on a slow V_SG ramp (`startup_release.sp`), as a fraction of the balance-point current and the OTA's restoring drive at that moment: 62 % and 22.9 mV (tt), 68 % and 17.3 mV (slow_cold), 81 % and 16.4 mV (slow_cold_hv), 50 % and 30.1 mV (fast_hot), 41 % and 33.2 mV (fast_hot_lv).

The units forced on (`units_dc.sp`), current of each into RC:

| Crossing | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | unit 3 29.4 nA, unit 2 0.03 nA | all under 0.03 nA | unit 4 20.2 nA, 5 1.9 nA, 6 1.1 nA |
| slow_cold (1.8 V) | unit 3 24.6 nA, unit 2 3.4 nA | all under 0.02 nA | unit 4 10.3 nA, 5 0.37 nA, 6 0.27 nA |
| slow_cold_hv (3.6 V) | unit 3 29.1 nA | all under 0.07 nA | unit 4 14.2 nA, 5 0.54 nA, 6 0.36 nA |
| fast_hot (3.6 V) | core not yet started at 30 µs | all under 0.02 nA | unit 4 27.2 nA, 5 5.3 nA, 6 4.0 nA |
| fast_hot_lv (1.8 V) | unit 3 26.4 nA, unit 2 1.0 nA | all under 0.01 nA | unit 4 19.6 nA, 5 2.9 nA, 6 2.0 nA |

Every unit is near zero at 27 °C, as intended. At the ends of the range only units 3 and 4, the first of each side, carry tens of nA; units 1, 2, 5 and 6 stay under about 5 nA at −40 and 125 °C, so the outer segments add little. That matches the core's bow, which the two inner units already take out (row tc met at every corner), but it means the outer units are sized for more curvature than the core shows.

The core loop alone, broken at the OTA output (`loop_core.sp`): 70.7° and 16.9 dB with 123 kHz unity gain and 51.9 dB DC gain (tt), 74.1° and 14.0 dB (slow_cold_hv), 67.2° and 19.1 dB (fast_hot), 67.3° and 18.9 dB (fast_hot_lv). At slow_cold the deck finds no operating point (ngspice stops), so that crossing comes from the whole-macro `loop` bench, which starts from a transient: 68.5° and 19.1 dB.

A 10 ms AVDD ramp to each crossing's supply at its temperature (`slow_ramp.sp`), VREF error 36 µs after `core_ok` against its value at the ramp's end: 0.059 % (tt), 0.032 % (slow_cold), 0.098 % (slow_cold_hv), 0.021 % (fast_hot), 0.008 % (fast_hot_lv), with `core_ok` at AVDD of 1.62, 1.53, 1.54, 1.74 and 1.74 V.

`scripts/blockrun.py` first reported the five `slow_ramp.sp` runs as failed, because it took the figure name `error_pct` for an ngspice error message; it now matches "error" only as a whole word, and the figures above are those runs' own.
