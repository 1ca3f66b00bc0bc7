# Core, start-up, ladder and units

`bgr_core` is a current-mode bandgap. Q1 (8 unit npn13G2) and Q2 (64 units, standing on R1) are diode connected, and each branch also feeds R2 to VSS, so the PMOS mirror (8/16 µm per branch, two units for the output) carries I_PTAT + I_CTAT. R1 sits between Q2 and VSS and is trimmed by four binary rppd segments with NMOS switches that see 0 to 60 mV, one LSB being about 6 mV of VREF. Q3 copies I_PTAT into the diode VPT for the units, and Q4 copies Q1 into the detector's diode VPD. Every resistor that sets VREF is rppd, 0.5 µm wide.

The OTA that forces the R2 taps equal is a PMOS-input folded cascode followed by a PMOS common-source stage. The pair (64/8 µm, gm/ID about 22) folds into NMOS sinks (3.6/90 µm) and a PMOS mirror load (6/60 µm), both at a gm/ID of 4.3 to 4.7, so that their mismatch reaches the input scaled down by five. The first-stage output sits at AVDD minus VSG of the second stage's PMOS, so the Miller capacitor (2.4 pF MIM, with 514 kΩ of rppd on the second stage's side) joins two AVDD-referred nodes and a supply ramp drives no current into the first stage. Three choices keep the stage working over the whole range of the mirror gate:

- the tail is a copy of the sinks' own bias (VBN), through a small NMOS and a PMOS mirror, so the pair can never push more current into a fold node than its sink takes, not even while VBN charges at wake-up (doc/failures/ota-bias-lag.md);
- the cascodes' gates sit on the pair's common source, so each side of the pair has VGS of a cascode across it and stays in saturation at any current (doc/failures/ota-fold-high-current.md);
- the second stage's sink is another copy of VBN, so its current follows the core current and not AVDD (doc/failures/ramp-second-stage-bias.md).
- in power-down the load gate D is taken to VSS, so that the load diode pulls it up fast at wake-up, and a PMOS switch (XMSWL) between the diode's drain and D opens the diode meanwhile, which would otherwise draw 7.6 µA (doc/failures/power-down-load-diode.md).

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

`layout/bgr_core.py` draws the core with its OTA from the schematic itself: it reads every device, size and net of `ip/bgr_core.spice`, places each group by rules of its own and wires it on straight tracks, with no router. The Q1 and Q2 units form a common-centroid array inside a ring of A-side dummies, beside a second array of Q3, Q4 and the output leakage twin. The mirror and tail devices are interdigitated, the pair is ABBA in two rows, and R1 and R2 are interleaved unit strips with dummies. The block is 288.7 × 166.7 µm (48,124 µm²) and passes DRC, LVS and its own row in `signoff/bgr_core.toml`. Every bench of `signoff/kapseg.toml` simulates its extracted layout, capacitance only.

![bgr_core layout](../bgr_core_layout.png)

## Results

The figures are from the schematic. `make blocks` ran every block bench once with `scripts/blockrun.py` at nine crossings of process, supply and temperature (tt 3.3 V 27 °C; slow_cold ss 1.8 V −40 °C; fast_hot ff 3.6 V 125 °C; slow_cold_hv ss 3.6 V −40 °C; fast_hot_lv ff 1.8 V 125 °C; sf and fs at 1.8 V, each at −40 and 125 °C), on the circuit of commit 9b50dc7.

Start-up of the core with the start-up block and the ladder (`core_start.sp`, PD released after AVDD is up, units off, code 8), VREF averaged over 35 to 40 µs and the time at which `core_ok` rises:

| Crossing | VREF | `core_ok` |
|---|---|---|
| tt | 0.9987 V | 8.9 µs |
| slow_cold | 0.9970 V | 12.2 µs |
| fast_hot | 0.9886 V | 8.5 µs |
| slow_cold_hv | 1.0007 V | 9.1 µs |
| fast_hot_lv | 0.9883 V | 10.3 µs |
| sf, −40 °C | 0.9963 V | 9.8 µs |
| sf, 125 °C | 0.9879 V | 11.9 µs |
| fs, −40 °C | 0.9962 V | 9.5 µs |
| fs, 125 °C | 0.9853 V | 11.4 µs |

The comparator (`comparator.sp`) switched with 2.6 to 3.5 mV of hysteresis at every crossing but one, under 0.005 mV of systematic offset, and woke within 7.8 µs; at sf and 125 °C its hysteresis fell to 1.4 mV. `dvdd_sense.sp` and `level_shift.sp` passed their own checks at every crossing (no failed checks, level-up delays 0.4 to 3.4 ns, static currents under 1 nA).

What did not run or failed:

- `loop_core.sp` found no operating point at any crossing. It pins VG with the start-up block free, and the start-up's switches, controlled by `core_ok` and the detector, give that point several solutions. The whole-macro `loop` bench holds `core_ok` high and is the loop's reference (row loop_phase_margin and loop_gain_margin).
- `startup_release.sp` found no operating point at the four −40 °C crossings, for the same reason; at 27 and 125 °C the core released with VREF at 0.38 to 0.66 V of a slow V_SG ramp.
- `slow_ramp.sp` (10 ms AVDD ramp to the crossing's supply) gave a VREF error 36 µs after `core_ok` of 0.065 % (slow_cold), 0.005 % (slow_cold_hv) and 0.27 % (fs, −40 °C), but 15.7 % at tt, where `core_ok` rose at AVDD 1.34 V with VREF at 0.52 V, and every 125 °C crossing stopped with a timestep too small on Q1 after `core_ok` had risen below 0.3 V of AVDD. Read against half of DVDD, as `level_down` reads it, and run at 1.8 V and 125 °C as its row asks, `core_ok` still rose at AVDD 0.78 V (fast_hot) and 1.03 V (slow_cold) with VREF at 0.31 to 0.33 V. The row slow_ramp_settled is listed in `signoff/pending`.
- `units_dc.sp` stopped with a timestep too small on Q1 at 11.7 µs at fs and −40 °C; at the other crossings the units forced on gave 20 to 60 nA at −40 °C for the first cold unit and under 10 nA at 125 °C for the first hot unit.
