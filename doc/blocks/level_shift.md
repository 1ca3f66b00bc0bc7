# Level shifters and DVDD sense

`level_up` takes a DVDD signal to AVDD with a latch of two weak cross-coupled hv PMOS (0.3/1.2 µm) and two hv NMOS pull-downs (3/0.45 µm, 27 times the PMOS in squares), one driven by IN and one by an hv inverter on DVDD inside the cell. The pull-downs win easily even at DVDD 1.08 V against AVDD 3.6 V, and small AVDD inverters buffer both latch nodes into OUT and OUTB, so the latch only sees one small gate. `level_down` is two hv inverters on DVDD, and an input at AVDD above DVDD only turns the first PMOS further off. In `dvdd_sense` an hv PMOS 0.15/600 µm pulls the sense node S up against an hv NMOS whose gate is DVDD. We put the PMOS gate on DVDD rather than on VSS. That way the PMOS is weakest while DVDD is up (about 10 nA at 3.3 to 3.6 V, far less at 1.8 V) and pulls hard once DVDD is gone, and the channel is a quarter of the length a grounded gate would need for the same current. A second pull-down, enabled by the inverted sense node, adds hysteresis of 60 to 100 mV, and NOR(ENB, S) followed by two inverters gives PD and PDB. We need the sense because with DVDD at 0 both pull-downs of the EN shifter are off and its latch keeps its last state.

## Ports

| Cell | Subcircuit | Load assumed in the bench |
|---|---|---|
| `level_up` | `IN OUT OUTB DVDD AVDD VSS` | IN from sg13g2_buf_1 on DVDD, 20 fF on OUT and on OUTB |
| `level_down` | `IN OUT DVDD VSS` | IN from a 0 to AVDD source with 10 ns edges through 1 kΩ, 5 fF on OUT |
| `dvdd_sense` | `DVDD ENB PD PDB AVDD VSS` | ENB from the OUTB of a `level_up`, 100 fF on PD and on PDB |

## Results

The figures are from the schematic (transistor level) in `benches/blocks/level_shift.sp` and `benches/blocks/dvdd_sense.sp`, run with `scripts/blockrun.py` at the crossings below (tt 3.3 V 27 °C, slow_cold ss 1.8 V −40 °C, slow_cold_hv ss 3.6 V −40 °C, fast_hot ff 3.6 V 125 °C, fast_hot_lv ff 1.8 V 125 °C, DVDD 1.2, 1.08, 1.08, 1.32, 1.32 V). Delays of `level_up` run from IN at DVDD/2 to the output at AVDD/2. Delays of `level_down` run from IN at DVDD/2 to OUT at DVDD/2, because the first inverter switches near 0.5 V, well before IN reaches AVDD/2. Currents are averages over several µs of a transient.

| Figure | tt | slow_cold | slow_cold_hv | fast_hot | fast_hot_lv | Bench |
|---|---|---|---|---|---|---|
| `level_up` delay, OUT rising (ns) | 0.48 | 0.92 | 0.65 | 0.43 | 0.72 | level_shift |
| `level_up` delay, OUT falling (ns) | 1.62 | 3.37 | 2.49 | 1.43 | 2.71 | level_shift |
| `level_up` delay, OUTB falling (ns) | 1.03 | 2.13 | 1.07 | 1.06 | 2.30 | level_shift |
| `level_up` delay, OUTB rising (ns) | 1.04 | 2.06 | 2.05 | 0.78 | 1.03 | level_shift |
| `level_up` AVDD current, IN high (nA) | 0.0007 | 0.00001 | 0.00002 | 0.87 | 0.45 | level_shift |
| `level_up` AVDD current, IN low (nA) | 0.0007 | 0.00001 | 0.00002 | 0.87 | 0.45 | level_shift |
| `level_up` DVDD current, IN high / low (nA) | 0.00006 / 0.00003 | 0.000001 / 0.000001 | 0.000001 / 0.000001 | 0.12 / 0.06 | 0.12 / 0.06 | level_shift |
| `level_down` delay, OUT rising (ns) | 1.52 | 3.42 | 2.40 | 0.94 | 1.16 | level_shift |
| `level_down` delay, OUT falling (ns) | 1.59 | 3.32 | 2.23 | 1.03 | 1.36 | level_shift |
| `level_down` DVDD current, IN high / low (nA) | 0.00005 / 0.00006 | 0.000002 / 0.000002 | 0.000002 / 0.000002 | 0.07 / 0.15 | 0.06 / 0.15 | level_shift |
| PD, EN high, DVDD present (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | level_shift |
| PD, EN low (V) | 3.3 | 1.8 | 3.6 | 3.6 | 1.8 | level_shift |
| PD rise after DVDD falls through DVDD/2, EN high (µs) | 0.91 | 2.14 | 0.66 | 1.07 | 2.71 | level_shift |
| PD, 100 µs after DVDD loss, EN high (V) | 3.3 | 1.8 | 3.6 | 3.6 | 1.8 | level_shift |
| PD, 10 µs after DVDD returns, EN high (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | level_shift |
| `dvdd_sense` AVDD current, DVDD present, EN high (nA) | 9.8 | 0.03 | 19.6 | 10.3 | 0.49 | level_shift |
| `dvdd_sense` AVDD current, DVDD present, EN low (nA) | 9.8 | 0.03 | 19.6 | 10.1 | 0.44 | level_shift |
| `dvdd_sense` AVDD current, DVDD at 0 (nA) | 0.001 | 0.006 | 0.00003 | 0.66 | 0.53 | level_shift |
| Failed checks | 0 | 0 | 0 | 0 | 0 | level_shift |
| DVDD where PD is released, rising (V) | 0.70 | 0.70 | 0.83 | 0.56 | 0.44 | dvdd_sense |
| DVDD where PD is asserted, falling (V) | 0.62 | 0.62 | 0.76 | 0.46 | 0.33 | dvdd_sense |
| S between 90 and 10 %, DVDD rising at 1.2 V/ms (µs) | 53 | 10 | 58 | 67 | 32 | dvdd_sense |
| S between 10 and 90 %, DVDD falling at 1.2 V/ms (µs) | 33 | 34 | 28 | 44 | 61 | dvdd_sense |
| Charge over the 2 ms DVDD ramp, crowbar included (pC) | 29 | 1.3 | 32 | 58 | 5.2 | dvdd_sense |

The power-down corner was also run at 3.6 V and 125 °C for the other two processes (`level_shift`, `--vdd 3.6 --temp 125`). `level_up` draws 0.21 nA (tt) and 0.06 nA (ss) from AVDD, and `dvdd_sense` 10.0 nA (tt) and 10.2 nA (ss), so the sense stays near 10 nA at 3.6 V and 125 °C in every process. At ss, 3.6 V and −40 °C it draws 19.6 nA, because the long PMOS is strongest cold. That point is outside the power-down budget.

For margin we ran `level_shift` at slow_cold_hv with DVDD lowered. At 0.9 V every check passes, with OUT delays of 1.9 ns rising and 7.7 ns falling. At 0.85 V `level_up` still flips (7.7 and 19 ns), but `dvdd_sense` no longer releases PD when DVDD returns, since its release point there is 0.83 V.

The sense node moves slowly on a slow DVDD ramp, because the 600 µm PMOS is a large capacitance on a 10 nA node. The first inverter after it has 4 µm channels, and the charge per ramp above shows that its crowbar stays in the tens of pC. With DVDD fully present or fully absent S sits at a rail and no gate draws current. At fast_hot_lv PD is only asserted below 0.33 V of DVDD, which is lower than the 0.5 V aimed at, because the PMOS sees just 1.8 V of AVDD there.

Not run: mismatch (every run uses the corner models without a mismatch draw), extracted layout, and a whole-macro run with the controller.
