# Core, start-up, ladder and units

`bgr_core` is a current-mode bandgap. Q1 (8 unit npn13G2) and Q2 (64 units, standing on R1) are diode connected, and each branch also feeds R2 to VSS, so the PMOS mirror (8/16 µm per branch, two units for the output) carries I_PTAT + I_CTAT. The two-stage Miller OTA (PMOS pair 24/12 µm at the 3/4 taps of R2, NMOS mirror load 10/4 µm, second stage into a PMOS diode that is the mirror gate VG, 2.4 pF MIM with 410 kΩ) forces the taps equal. R1 sits between Q2 and VSS and is trimmed by four binary rppd segments with NMOS switches that see 0 to 60 mV, one LSB being about 6 mV of VREF. Q3 copies I_PTAT into the diode VPT for the units, and Q4 copies Q1 into the detector's diode VPD. Every resistor that sets VREF is rppd, 0.5 µm wide.

`startup` holds `core_ok` low and fires the kick while the core is off. A reference leg (8 MΩ of rhigh into an NMOS diode) biases the detector, which compares the Q1 copy with 1/32 of a VG copy. While it reads "off", a copy of the reference leg (0.2 µA at 1.8 V to 0.7 µA at 3.6 V) is sourced into the OTA's first-stage output, and the second stage pulls VG down at I_kick/Cc. `core_ok` also waits for two checks: an NMOS from VG with its gate on the first-stage output trips while the second stage is out of range (the loop has lost control), and a PMOS from VG to IOUT trips while the output mirror lacks headroom. The ladder (about 800 kΩ of rppd with six taps) makes VREF from IOUT, and its bottom resistor RC (40 kΩ) takes the units' current. Each unit subtracts ratioed copies of I_PTAT (from VPT) and of the total (from VG) and mirrors the positive remainder into RC, so its current is zero at its own threshold.

## Ports

| Subcircuit | Ports |
|---|---|
| `bgr_core` | IOUT VG VGA VPT VPD VCAS VBT OTA TRIM_H0..3 PD PDB AVDD VSS |
| `startup` | VG VPD VCAS OTA IOUT CORE_OK PD PDB AVDD VSS |
| `ladder` | VREF T1..T6 VRC VSS |
| `unit_cold`, `unit_hot` | EN ENB VPT VG OUT AVDD VSS, with the copy sizes as parameters |

## Results

The figures are from the schematic. Block benches ran with `scripts/blockrun.py` at the crossings named (tt 3.3 V 27 °C, slow_cold ss 1.8 V −40 °C, slow_cold_hv ss 3.6 V −40 °C, fast_hot ff 3.6 V 125 °C, fast_hot_lv ff 1.8 V 125 °C), and the sweeps with `scripts/core_tc.py`.

BLOCK_RESULTS
