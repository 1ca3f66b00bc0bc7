# Wake-up peak: the drawn core's coupling capacitors

What failed: rows wake_peak and startup_peak (1.05 V) are missed on the whole macro (first / second wake-up 1.125 / 1.159 V at tt in the sign-off run on 6eceace), while the core with its start-up and ladder on the schematic (`benches/blocks/core_start.sp`) peaks at 1.000 / 1.002 V (doc/blocks/startup.md).

Where it comes from: `core_start.sp` at tt run by hand (`scripts/blockrun.py --ip`) with the extracted core of 6eceace in place of the schematic one, and with parts of its extracted capacitance taken out. First / second start, peak of VREF:

| Core | Peak (V) |
|---|---|
| schematic | 1.000 / 1.002 |
| extracted, as the benches run it (reduced) | 1.033 / 1.147 |
| extracted, VBT–TL and TAPB–TL coupling made equal (83.3 fF each, from 95.6 and 70.9 fF) | 1.035 / 1.144 |
| extracted, no parasitic capacitor | 0.994 / 1.004 |
| extracted, capacitors to VSS only | 0.994 / 1.013 |
| extracted, capacitors to VSS and couplings to AVDD (21) only | 0.995 / 1.044 |
| extracted, capacitors to VSS and couplings between other nets (320) only | 1.014 / 1.114 |
| extracted, capacitors to VSS, couplings to AVDD and the 37 couplings among the OTA's nets only | 1.039 / 1.131 |
| extracted, every coupling but those 37 | 0.994 / 1.065 |

So the peak is made by coupling capacitors of the layout, most by the 37 among the OTA's nets (VBT, TAPB, TL, FA, FB, D, OTA, TB, VGA, VBN, VCAS, VPD, OL, DL). The largest of them are VBT–TL 95.6 fF, TAPB–TL 70.9 fF, VBT–TAPB 59.2 fF, FA–FB 56.8 fF, FA–TL 41.3 fF and OTA–D 39.4 fF; OTA, the first stage's high-impedance output, also couples to DL (29.4 fF), OL (28.2 fF), VPD (22.0 fF) and FB (20.5 fF). The couplings to AVDD (AVDD–VG 119.8 fF, AVDD–D 119.0 fF, AVDD–TB 66.2 fF) add the rest.

Fix: not made. The next step is a layout that keeps the OTA's output and inputs away from D, TL and the fold nodes (shields on Metal2 tied to AVDD or VSS, or wider spacing), then taking the couplings out one by one in `core_start.sp` to find which of the 37 sets the peak.
