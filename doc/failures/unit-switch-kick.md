# Units: a unit that switches kicks VREF by 9 mV for 15 µs

What failed: `tc` at slow_cold and 1.8 V (signoff sim, schematic) gave 33.7 ppm/°C, because its 125 °C point read 0.99344 V against 0.99639 V at 105 °C. That point was not settled. At 125 °C comparator C6 sits on its threshold, so the controller enabled unit 6 at 61 µs, after READY, and VREF rose to 1.0022 V, fell to 0.9929 V and came back to 0.9958 V only at 76 µs. The bench averaged VREF over 65 to 70 µs, inside that swing. Read from a copy of the 125 °C deck with the unit enables, VG and VPT saved and run to 160 µs, on commit 1553455.

Cause: unit 6's copy of the mirror gate (1.9/64 µm, 122 µm² of gate on VG) and its copy of VPT (3.1/64 µm) change their channel charge when the unit's switches close, because their drains move between AVDD and the unit's internal diodes. VPT stepped by 15 mV and VG by 4 mV. VG is the core's own mirror gate, so the step went straight into IOUT, and the loop (about 100 kHz) took 15 µs to restore it. The settled VREF with unit 6 on differs from the value before by only 0.26 mV, as intended, because the unit's current is near zero at its own threshold.

Attempts, each on the same 125 °C deck with the cells changed in a copy of commit 1553455:

| Attempt | What it did | Peak-to-peak of VREF after the switch |
|---|---|---|
| 1 | steer both copies to VSS while the unit is off, so their drains never float to AVDD | 6.5 mV (was 9.3 mV) |
| 2 | leave both copies and the NMOS diode always on, switch only the output diode and the output | 7.2 mV |
| 3 | a separate gate for the units (VGU): a quarter-size copy of the mirror unit through an NMOS mirror into a PMOS diode at the mirror unit's density | 0.15 mV |

Fix: attempt 3 is in `ip/kapseg.spice`. VPT still steps by 13 mV, but it only sets the units' own currents, which reach VREF through RC (40 kΩ), so VREF moves by 0.15 mV. The copy costs 0.3 µA (iq at tt 5.30 µA from 4.97 µA, signoff sim iq, schematic, on the circuit of commit 71aee55), and the loop at tt moved from 58.4° and 25.9 dB to 61.6° and 24.7 dB (signoff sim loop, schematic, same circuit), because VG no longer carries the units' gates.

The `tc` bench now takes a point only once READY is high, no unit enable has switched for 15 µs and VREF spans under 0.2 mV over the 5 µs window; otherwise it runs again to 100 and then 130 µs, and fails if VREF is still not settled. With that bench the same point reads 0.99564 V and the slow_cold 1.8 V figure was 20.28 ppm/°C, still a miss, whose cause (the trim switches) and fix are in `tc-low-supply-hot.md`.
