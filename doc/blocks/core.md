# Core, start-up, ladder and units

`bgr_core` is a current-mode bandgap. Q1 (8 unit npn13G2) and Q2 (64 units, standing on R1) are diode connected, and each branch also feeds R2 to VSS, so the PMOS mirror (4.2/30 µm per branch at a gm/ID of at most 4, two units for the output) carries I_PTAT + I_CTAT. R1 sits between Q2 and VSS and is trimmed by four binary rppd segments with NMOS switches that see 0 to 60 mV, one LSB being about 6 mV of VREF. Q3 copies I_PTAT into the diode VPT for the units, and Q4 copies Q1 into the detector's diode VPD. Every resistor that sets VREF is rppd, 0.5 µm wide.

The OTA that forces the R2 taps equal is a PMOS-input folded cascode followed by a PMOS common-source stage. The pair (64/8 µm, gm/ID about 22) folds into NMOS sinks (3.6/90 µm) and a PMOS mirror load (6/60 µm), both at a gm/ID of 4.3 to 4.7, so that their mismatch reaches the input scaled down by five. The second stage's PMOS (2.2/15 µm) runs at the loads' current density, so its VSG equals theirs and the first stage's two outputs, D on the diode side and OTA on the output side, sit within 50 mV of each other at every corner and temperature. Both sides' cascodes, sinks and loads then see the same drain voltages, the same impact ionisation and the same leakage, and the systematic offset stays within 27 µV. That PMOS has only a fifth of its former transconductance, so the compensation (2.4 pF MIM) returns from the second stage's output to the output-side cascode's source FB, which splits the poles without a large gm2 and has no right-half-plane zero. FB follows VSS while the second stage's output follows AVDD, so an equal MIM from AVDD into FA carries the same ramp current into the diode side, and a supply ramp stays common mode for the first stage. We chose this over matching the outputs on the load side, because loads at the second stage's former gm/ID of about 20 would have taken four times their share of the random offset at the same area. Three choices keep the stage working over the whole range of the mirror gate:

- the tail is a copy of the sinks' own bias (VBN), through a small NMOS and a PMOS mirror, so the pair can never push more current into a fold node than its sink takes, not even while VBN charges at wake-up (doc/failures/ota-bias-lag.md);
- the cascodes' gates sit on the pair's common source, so each side of the pair has VGS of a cascode across it and stays in saturation at any current (doc/failures/ota-fold-high-current.md);
- the second stage's sink is another copy of VBN, so its current follows the core current and not AVDD (doc/failures/ramp-second-stage-bias.md).
- in power-down the load gate D is taken to VSS, so that the load diode pulls it up fast at wake-up, and a PMOS switch (XMSWL) between the diode's drain and D opens the diode meanwhile, which would otherwise draw 7.6 µA (doc/failures/power-down-load-diode.md). An equal switch (XMSWO) sits in series with the output-side load, and always-off twins of the power-down switches and of the start-up's hold switch sit on the other output node, so that both sides lose and gain the same (doc/failures/ota-offset-leakage.md). A power-on reset (RN, a 0.3/40 µm PMOS into a 0.6 pF MIM, and NAND(PDB, RN)) drives all these power-down switches, so that a fast AVDD ramp leaves the core in its power-down state for about a microsecond: the compensation ties VG to the VSS-referred FB, and after a 1 µs ramp VG lagged AVDD by 1.5 V with the first stage still dead (VREF up to 3.05 V at tt).

VBN itself is half a mirror unit into a small NMOS diode. Its sinks' gates are the only large devices on it.

`startup` holds `core_ok` low and fires the kick while the core is off. A reference leg (8 MΩ of rhigh into an NMOS diode, 0.1 µA at 1.8 V to 0.35 µA at 3.6 V) biases the detector, which compares the Q1 copy with 1/32 of a VG copy. While the detector reads "off", the kick sinks from VG three reference legs plus twenty times the amount by which one reference leg exceeds a copy of half a mirror unit, so its large part fades out as the mirror approaches its operating point instead of waiting for the detector, which sees the core only through node A. Meanwhile OTA is held by a wide PMOS diode a little above the point where the second stage's PMOS conducts, the kick feeds the OTA's sink bias and the cascode bias of Q3 and Q4, and a floor of a tenth of a reference leg sits under VBN until `core_ok`. From the kick's end until `core_ok` a PMOS diode keeps OTA within a threshold of VG, so the first stage has little to slew (doc/failures/startup-overshoot.md). `core_ok` also waits for three checks: a copy of the second stage's PMOS must conduct (the loop holds VG), a PMOS from VG to IOUT must not (the output mirror has headroom), and a replica of half the OTA's first stage must show its load-side cascode room to work (AVDD less a load's VSG above the rebuilt fold node, which sits at about VBT). Without the third, `core_ok` rose at AVDD 0.78 V on a slow supply ramp at 125 °C while the first stage had no gain (doc/failures/slow-ramp-headroom.md). The replica runs all the time and draws 100 nA at 27 °C.

The ladder (about 800 kΩ of rppd with six taps) makes VREF from IOUT, and its bottom resistor RC (40 kΩ) takes the units' current. Each unit subtracts ratioed copies of I_PTAT (from VPT) and of the total (from VGU) and mirrors the positive remainder into RC, so its current is zero at its own threshold. VGU is the units' own copy of the mirror gate (a quarter-size mirror unit through an NMOS mirror into a diode), because a unit that switches kicks the gates it hangs on, and on VG that moved VREF by 9 mV for 15 µs (doc/failures/unit-switch-kick.md).

## Ports

| Subcircuit | Ports |
|---|---|
| `bgr_core` | IOUT VG VGA VPT VPD VCAS VBT OTA VBN TRIM_H0..3 PD PDB AVDD VSS |
| `startup` | VG VPD VCAS OTA VBN IOUT CORE_OK PD PDB AVDD VSS |
| `ladder` | VREF T1..T6 VRC VSS |
| `unit_cold`, `unit_hot` | EN ENB VPT VG OUT AVDD VSS, with the copy sizes as parameters |

## Layout

`layout/bgr_core.py` draws the core with its OTA from the schematic itself: it reads every device, size and net of `ip/bgr_core.spice`, places each group by rules of its own and wires it on straight tracks, with no router. The Q1 and Q2 units form a common-centroid array inside a ring of A-side dummies, beside a second array of Q3, Q4 and the output leakage twin. The mirror and tail devices are interdigitated, the pair is ABBA in two rows, and R1 and R2 are interleaved unit strips with dummies. The block is 288.7 × 197.2 µm (56,924 µm², with the compensation's ramp twin) and passes DRC, LVS and its own row in `signoff/bgr_core.toml`. Every bench of `signoff/kapseg.toml` simulates its extracted layout, capacitance only.

![bgr_core layout](../bgr_core_layout.png)

## Results

The figures are from the schematic. The block benches of `make blocks` ran once with `scripts/blockrun.py` at nine crossings of process, supply and temperature (tt 3.3 V 27 °C; slow_cold ss 1.8 V −40 °C; fast_hot ff 3.6 V 125 °C; slow_cold_hv ss 3.6 V −40 °C; fast_hot_lv ff 1.8 V 125 °C; sf and fs at 1.8 V, each at −40 and 125 °C), six at a time, on the tree of commit 0c3defc (the start-up with its first-stage replica).

Start-up of the core with the start-up block and the ladder (`core_start.sp`, PD released after AVDD is up, units off, code 8), VREF averaged over 35 to 40 µs and the time at which `core_ok` rises:

| Crossing | VREF | `core_ok` |
|---|---|---|
| tt | 0.9992 V | 9.1 µs |
| slow_cold | 0.9974 V | 12.3 µs |
| fast_hot | 0.9888 V | 8.8 µs |
| slow_cold_hv | 1.0010 V | 9.3 µs |
| fast_hot_lv | 0.9881 V | 10.6 µs |
| sf, −40 °C | 0.9968 V | 9.8 µs |
| sf, 125 °C | 0.9874 V | 12.2 µs |
| fs, −40 °C | 0.9969 V | 9.6 µs |
| fs, 125 °C | 0.9850 V | 11.7 µs |

The comparator (`comparator.sp`) switched with 2.6 to 3.6 mV of hysteresis at every crossing but one, under 0.005 mV of systematic offset, and woke within 7.8 µs; at sf and 125 °C its hysteresis fell to 1.4 mV at one threshold. `dvdd_sense.sp` passed its own checks at every crossing (no failed checks), and `level_shift.sp` gave delays of 0.43 to 3.4 ns. `startup_release.sp` released the kick at 40 to 78 % of the balance-point current with 16 to 33 mV of restoring drive, above the architecture's 35 to 65 % at tt, slow_cold, slow_cold_hv and fs −40 °C (69 to 78 %).

`slow_ramp.sp` (10 ms AVDD ramp to the crossing's own supply, READY taken 36 µs after `core_ok`'s last rise) gave 0.225 % (fast_hot, 3.6 V), 0.054 % (slow_cold_hv), 0.088 % (fast_hot_lv), 0.136 % (sf, −40 °C), 0.071 % (sf, 125 °C), 0.014 % (fs, −40 °C) and 0.056 % (fs, 125 °C), with `core_ok`'s last rise at AVDD 1.53 to 1.75 V. The row slow_ramp_settled is taken at 1.8 V and 125 °C, where the sign-off run on the extracted core is the reference.

What did not run or failed:

- `slow_ramp.sp` stopped with a timestep too small on Q1 at tt (4.89 ms, AVDD 1.61 V, just after `core_ok` first rose) and at slow_cold (9.06 ms, AVDD 1.63 V, as the core started), so neither has a figure; at fast_hot (3.6 V, 125 °C) its 0.225 % is above the row's 0.2 %, a supply the row does not take.
- `core_start.sp` run once more at ss, 1.8 V and 125 °C, a crossing outside the nine, for 100 µs: `core_ok` at 13.4 µs, VREF 0.9614 V at 35 to 40 µs, 0.9937 V at 50 µs and 0.9976 V at 60 µs against 0.9985 V at 100 µs. READY comes about 35 µs after `core_ok` (`wake`), so a wake-up there would be about 0.5 % low at READY. No sign-off corner is at ss and 125 °C.
- `loop_core.sp` found no operating point at any crossing (ngspice: transient operating point failed, timestep too small). It pins VG with the start-up block free, and the start-up's switches, controlled by `core_ok` and the detector, give that point several solutions. The whole-macro `loop` bench holds `core_ok` high and is the loop's reference (rows loop_phase_margin, loop_gain_margin and loop_operating_points).
- `startup_release.sp` found no operating point at sf and −40 °C, for the same reason.
- `units_dc.sp` ran at every crossing and temperature: with the units forced on, the first cold unit gave 2 to 14 nA and the third 28 to 58 nA at −40 °C, and the first hot unit 0.03 to 17 nA at 125 °C. Its VREF, sampled at 25 to 30 µs, was still settling at ss, 1.8 V, 125 °C (0.49 V; 0.999 V at 100 µs in a longer copy of the deck).

## OTA offset, poles and supply

The OTA's systematic input offset, TAPB − VBT, from `ota_offset.sp` (core, start-up and ladder, units off, code 8, averaged over 90 to 100 µs, where it moved under 2.5 µV from the 10 µs before) at the process of each crossing and the supply and temperature given, schematic, run by `scripts/ota_offset.py`. The first pair of columns is the circuit of commit 175cb0c, the second the one with the second stage at the loads' density:

| Crossing | AVDD | Temperature | Offset, 175cb0c | D − OTA, 175cb0c | Offset, now | D − OTA, now |
|---|---|---|---|---|---|---|
| tt | 1.8 V | -40 °C | -7.9 µV | -399 mV | -0.0 µV | -41 mV |
| tt | 1.8 V | 45 °C | -60.5 µV | -455 mV | -2.7 µV | -26 mV |
| tt | 1.8 V | 125 °C | -231.9 µV | -470 mV | +26.8 µV | +43 mV |
| tt | 3.6 V | -40 °C | -80.0 µV | -397 mV | -4.2 µV | -38 mV |
| tt | 3.6 V | 45 °C | -205.5 µV | -454 mV | -5.7 µV | -23 mV |
| tt | 3.6 V | 125 °C | -500.3 µV | -470 mV | +21.8 µV | +32 mV |
| slow_cold | 1.8 V | -40 °C | +2.8 µV | -391 mV | -0.0 µV | -39 mV |
| slow_cold | 1.8 V | 45 °C | -40.5 µV | -447 mV | -2.0 µV | -26 mV |
| slow_cold | 1.8 V | 125 °C | -228.4 µV | -467 mV | +24.4 µV | +34 mV |
| slow_cold | 3.6 V | -40 °C | -67.2 µV | -389 mV | -3.5 µV | -36 mV |
| slow_cold | 3.6 V | 45 °C | -172.8 µV | -445 mV | -4.7 µV | -23 mV |
| slow_cold | 3.6 V | 125 °C | -474.4 µV | -467 mV | +19.4 µV | +27 mV |
| fast_hot | 1.8 V | -40 °C | -19.2 µV | -410 mV | -0.1 µV | -43 mV |
| fast_hot | 1.8 V | 45 °C | -81.8 µV | -466 mV | -3.6 µV | -26 mV |
| fast_hot | 1.8 V | 125 °C | -184.8 µV | -476 mV | +22.0 µV | +52 mV |
| fast_hot | 3.6 V | -40 °C | -95.2 µV | -408 mV | -4.9 µV | -40 mV |
| fast_hot | 3.6 V | 45 °C | -241.6 µV | -465 mV | -7.2 µV | -25 mV |
| fast_hot | 3.6 V | 125 °C | -466.5 µV | -476 mV | +13.7 µV | +37 mV |

The pole table at slow_cold (ss, 1.8 V, −40 °C, schematic) comes from `scripts/ota_poles.py`, which takes the settled small-signal values of `ota_poles.sp` and builds the loop from these poles alone:

| Pole or zero | 175cb0c | Now |
|---|---|---|
| second stage into the mirror gate | 482 kHz | 1,039 kHz (cascode compensation) |
| Miller zero | 159 kHz, left half plane (Rz above 1/gm2) | none |
| nulling resistor on the first-stage output | 3,638 kHz | none |
| compensation through the output cascode, zero | | 680 kHz |
| ramp twin on FA, pole and zero | | 678 and 1,355 kHz |
| load mirror (node D), pole and zero | 93 and 186 kHz | 94 and 187 kHz |
| tap VBT and tap TAPB | 409 and 329 kHz | 408 and 328 kHz |
| gm2, gm/ID | 7.27 µS, 19.5 | 1.91 µS, 5.1 |
| mirror gm, gm/ID | 4.16 µS, 7.3 | 2.28 µS, 4.0 |
| unity gain | 118 kHz | 66 kHz |
| phase margin of the table's loop | 69.8° | 61.1° |

The table's margin runs about 8° above the loop bench's for 175cb0c (62.3° at slow_cold on the extracted core), since it leaves out the wiring and the start-up's own poles.

The supply droop at fast_hot came from the OTA's offset: `scripts/core_supply.py` (`core_supply.sp` at ff and 125 °C, schematic) read VREF falling 4.00 mV from 3.0 to 3.6 V on 175cb0c, with the offset moving from −187 to −466 µV, because the output-side cascode's avalanche current grew 0.91 nA against 0.15 nA on the diode side (doc/failures/line-fast-hot-droop.md). With D at OTA's voltage both grow by 0.13 to 0.15 nA, and VREF moves +0.12 mV over the same 0.6 V.

The whole-macro `loop` bench on the extracted core of this revision (`signoff sim signoff/kapseg.toml loop`, one corner at a time):

| Corner | Phase margin | Unity gain | DC gain | Operating points | Largest gain above unity gain |
|---|---|---|---|---|---|
| tt | 66.6° | 51.8 kHz | 75.1 dB | 1 | −13.7 dB at 447 kHz |
| slow_cold | 60.9° | 56.5 kHz | 76.9 dB | 1 | −11.8 dB at 447 kHz |
| fast_hot | 66.5° | 35.1 kHz | 72.5 dB | 1 | −16.2 dB at 316 kHz |

The phase never reaches −180° below 100 MHz, where the loop gain has flattened at about −44 dB, so the bench prints an infinite gain margin and the row loop_gain_margin reads it as no value. The loop gain has a notch at 133 to 168 kHz and a bump after it, whose top, with the phase at −60 to −72°, is the largest gain after the unity crossing. The unity gain fell from about 100 kHz, mostly because the mirror's gm fell with its gm/ID (4.16 to 2.28 µS at slow_cold).

The ramp term (`scripts/macro_run.py ramp_ac`, extracted core, 3.3 V) reads −0.39 mV at tt and +0.51 mV at fast_hot on VREF, and 104 and 134 µV at the OTA's input, against +0.13 and +0.89 mV before; slow_cold was not run.

The mirror's new density moves every copy of VG elsewhere; the comparators' tails and the units' copy XGU1 were resized with it, and `iq` at tt then read 6.41 µA (extracted core). The start-up's copies of VG (XMKY1, XMSG, XRT), its regulation copy of the second stage's PMOS (XMNX, sized for the former 8/2 µm) and its hold of OTA during the kick still follow the former sizes (doc/failures/iq-mirror-copies.md).

The start-up block still holds OTA during the kick at the former second stage's threshold, which leaves the new second stage's PMOS off (design review, finding 38). `core_start.sp` at slow_cold (schematic) shows it: `core_ok` at 18.7 µs against 12.3 µs, VREF peaking at 1.113 V near 25 µs where it rose without overshoot before, and 1.0089 V at 35 to 40 µs against 0.9974 V. The `tc` bench at slow_cold was stopped for the same reason: its −40 °C point had not settled within the first 70 µs transient. Neither `tc` nor `wake` has a figure for this revision.
