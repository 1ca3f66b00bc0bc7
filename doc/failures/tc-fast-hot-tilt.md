# tc: VREF tilted upward at tt and fast_hot once the OTA's hot droop was gone

What failed: after the OTA's rework (second stage at the loads' current density, attempt 4 of doc/failures/tc-slow-cold-ota-offset.md) the box TC read 14.90 / 18.51 ppm/°C at tt, 7.10 / 4.49 at slow_cold and 30.19 / 38.41 at fast_hot (1.8 / 3.6 V; sign-off run on the tree of 6eceace, slow_cold 1.8 V by hand), against 20. VREF rose almost straight from −40 to 125 °C: +6.4 mV at fast_hot, 3.6 V.

Cause, read off those runs:
- The 27 °C trim is a PTAT trim on R1: it lands VREF on 1.000 V at 27 °C by changing the PTAT share, so a part whose zero-TC output is not 1.000 V keeps a slope of (1.000 V − that output) / 300 K. After the trim the slope from −40 to 125 °C was about +4 µV/K at slow_cold (3.6 V), +15 to +18 at tt and +39 at fast_hot (3.6 V). The trim's half step accounts for −4, +0.3 and +10.7 µV/K of these (the code's predicted VREF at 27 °C, 3.3 V lay 1.2 mV low, 0.1 mV high and 3.2 mV high), leaving about +8, +16 and +28 µV/K.
- At tt the analog part with every unit held off (`benches/blocks/core_tc.sp`, code 9, 3.3 V, run by hand) read 1.006209 V at 27 °C on the schematic core and 1.000270 V on the extracted core, and rose 0.35 mV from 27 to 125 °C on the schematic against 1.20 mV on the extracted core: the drawn core lands about 6 mV lower at a code, so its trim adds about 6 mV of PTAT, which the units' sizes, chosen on the schematic, did not see.
- The units' output also grows with AVDD: VREF at 3.6 V less VREF at 1.8 V was 0.69 to 0.74 mV at 45 °C with every unit off, 1.86 to 2.24 mV at 125 °C with the three hot units on and 0.85 to 1.17 mV at −40 °C with the three cold units on (tt and fast_hot). Its likely source is the units' NMOS mirror (XMND/XMNM), whose output drain sits one PMOS V_SG below AVDD while its diode sits at one V_GS; not run down yet.

Fix (attempt 5, kept): the ladder's top resistor from 791.3 to 797.6 µm, which raises VREF by 0.4 % at a code, so the trim takes out about 4 mV of PTAT at every corner. A model of the six runs above (each VREF scaled, the trim's new code taken from its search, the code's change added as PTAT) put the worst corner at 16.9 ppm/°C for a rise of 0.4 % and at 20.5 for 0.45 %, where slow_cold's code falls from 8 to 7; 0.4 % was taken. `tc` on the working tree after e66034a (extracted core, run by hand): 9.22 / 4.44 ppm/°C at tt (code 8), 5.33 / 5.07 at slow_cold (code 8), 8.94 / 14.56 at fast_hot (code 9); the whole macro at 125 °C gave the short run's word at every corner and its VREF within 0.0003 to 0.0191 mV.

What stays open: the margin rests on where each corner's trim code lands (±3.1 mV, ±10 ppm/°C, a quarter of the budget); a real part lands anywhere in that step, which `make tc_mismatch` measures on mismatch seeds. The units' supply dependence is not repaired.
