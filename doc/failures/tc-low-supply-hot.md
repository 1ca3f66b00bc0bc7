# Core: VREF falls at 125 °C on a 1.8 V supply at slow_cold, because the trim switches' resistance follows AVDD

What failed: `tc` at slow_cold and 1.8 V (signoff sim, schematic, settled points, code 7 from the 27 °C search, commit 1553455 plus the settled-point bench that commit 71aee55 holds) gave 20.28 ppm/°C against 20. VREF falls from 0.99898 V at −40 °C to 0.99564 V at 125 °C. At 3.6 V the same corner gives 10.29 ppm/°C (0.99999 V to 0.9983 V). The gap between the two supplies grows with temperature: 1.0 mV at −40 °C, 1.2 mV at 35 °C, 1.6 mV at 85 °C and 2.7 mV at 125 °C.

Where: the core alone shows it. With every unit held off (a copy of `benches/blocks/core_tc.sp` run to 50 µs through `scripts/blockrun.py`, slow_cold, code 7, same tree) VREF at 1.8 V and 3.6 V is 0.99775 and 0.99878 V at −40 °C, 0.99834 and 0.99982 V at 27 °C, and 0.99557 and 0.99781 V at 125 °C. The units add only 0.5 to 0.6 mV at 125 °C at either supply.

We measured at 125 °C, with 0 V sources placed in series in a copy of the cells:

| Current | 1.8 V | 3.6 V |
|---|---|---|
| output mirror (two units) into IOUT | 1.11658 µA | 1.11860 µA |
| one branch unit into node A | 0.55886 µA | 0.55968 µA |
| headroom check (XMPX) out of IOUT | 0.49 nA | 0.04 nA |
| output leakage twin out of IOUT | 11.0 nA | 11.0 nA |

So about 0.4 mV of the 2.2 mV comes from the headroom check in `startup`, which sits at V_SG of 0.115 V at 1.8 V and conducts in weak inversion at 125 °C (disabling it in a copy raised VREF at 1.8 V by 0.41 mV). The OTA's input offset moves by only 0.015 mV between the supplies, 0.19 mV at VREF. Holding the output mirror's drains at node A's voltage with an ideal source raised VREF by 1.0 mV at 1.8 V and 0.64 mV at 3.6 V, so the mirror's channel-length modulation gives about 0.4 mV of the gap. The rest is a 0.15 % rise of the branch current itself from 1.8 to 3.6 V, with nodes A and B moving by only 0.1 mV, so it had to come from R1.

Cause and fix: the trim switches. Code 7 closes three NMOS switches across R1's segments, and at 10/0.45 µm their on-resistance at ss and 125 °C is a few hundred ohms at 1.8 V of gate drive and about a third of that at 3.6 V. The difference is about a third of an LSB of R1, so the PTAT current and VREF rise with AVDD, and more so when hot, where the switches conduct less. With the switches at 40/0.45 µm the core alone (same deck) gives 0.99844 and 0.99920 V at −40 °C and 0.99765 and 0.99899 V at 125 °C at 1.8 and 3.6 V, so the gap at 125 °C fell from 2.2 to 1.3 mV. `tc` at slow_cold (signoff sim, schematic, code 7, on the circuit of commit 71aee55) now gives 12.17 ppm/°C at 1.8 V (0.99966 V at −40 °C to 0.99769 V at 125 °C) and 9.35 ppm/°C at 3.6 V, and the row is met there.

What is left of the gap is the headroom check and the output mirror's channel-length modulation, about 0.4 mV each at 125 °C. A headroom check that stops drawing from IOUT once the core regulates would take the first away.
