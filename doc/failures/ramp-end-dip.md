# VREF falls 6 to 13 % after an AVDD ramp ends, with READY already high

What failed: with EN high while AVDD ramps from 0 V to the supply, READY rises before the ramp ends, and when AVDD stops VREF falls far below its final value for about 15 µs. Row wake_ramp_held (`signoff sim signoff/kapseg.toml wake` at each corner, extracted core, the tree of 0e4ec85): the largest error from READY's rise until 100 µs after the ramp's end is 12.61 % on the 100 µs ramp and 6.13 % on the 200 µs ramp at tt, 15.26 % and 7.48 % at fast_hot, against 0.2 %. At slow_cold READY rises only after the ramps end (136.5 and 232.5 µs) and the figure is 0.032 %. On the 100 µs ramp at tt READY rose at 89.5 µs, 11.5 µs before the ramp's end; `wake_settled` reads VREF only at READY and 100 µs later, so it never saw the dip.

Where: `wake`'s AVDD ramp cases (`benches/runs/wake_ramp.sp`), and the same on the core with its start-up and ladder alone (`benches/blocks/core_ramp.sp`, tt, schematic core, run by hand): VREF 1.0002 V when the ramp ends at 100 µs, 0.9102 V at 104.4 µs (9.3 % low), back within 0.2 % of its final 1.0036 V at about 125 µs.

Cause: the Miller capacitor joins the second stage's output, which follows AVDD, to the output-side fold node FB, which follows VSS, so while AVDD rises at 33 mV/µs it carries Cc dAVDD/dt, 79 nA (measured on core_ramp.sp with a 0 V source in series). The ramp twin XCD puts the same current into the other fold node, FA, so the first stage stays balanced, but the two currents take different paths to the output: FB's reaches OTA at once through its cascode, FA's through the load mirror. During the ramp the loads carry 79 nA less, the load gate D sits 69 mV nearer AVDD, and the second stage's PMOS carries 79 nA more (OTA 43 mV lower). When AVDD stops both currents vanish at once; OTA follows at once, D only as the large gate of the load mirror (two loads of 360 µm²) recharges, so for microseconds OTA is pulled low, the second stage drives VG 35 mV too high (AVDD − VG from 1.235 to 1.200 V within 2 µs), the mirror current falls and VREF with it. The dip grows with the ramp rate.

The fix that the cause asks for is a compensation node that follows AVDD, so that Cc carries no ramp current and the twin can go: PMOS cascodes between the loads and D and OTA, with Cc into the output-side cascode's source. Attempts 1 to 3, each on a copy of the core's schematic (core_ramp.sp and a step of the trim LSB by hand; loop margins from `signoff sim ... loop --schematic` on a copy of the tree, or from an AC run of the same double injection at the transient's operating point by hand):

| Attempt | What it did | Result |
|---|---|---|
| 1 | load cascodes 20/2 µm with their gates on VG, Cc into the output-side cascode's source, XCD removed | the dip is gone on core_ramp.sp at tt (VREF within 0.54 % from 80 µs on and 3.5 mV low at the ramp's end, its static ramp error, settled 15 µs after the ramp); but the cascode's source follows VG, so Cc sees almost no voltage: phase margin 9° at slow_cold, and VREF rang at tt and fast_hot so the trim search found no settled code |
| 2 | the cascodes' gate from a PMOS diode (0.5/30 µm) fed by a copy of the sink bias VBN; the load switches kept, the cascodes in series with them | phase margin 38° at tt and 36° at slow_cold (71.5° with an ideal gate source): the diode's current follows VG and carries it onto the compensation node. 2 pF from the gate to AVDD gave 82.8° and 76.7°, but the filtered path left an 8.5 % overshoot on an LSB step at tt and a slow tail; VREF overshot to 1.24 V (tt) and 1.61 V (fast_hot) at the start |
| 3 | the gate from two weak-inversion PMOS diodes (4/2 µm) on a weak sink (0.3/80 µm), 1 pF to AVDD | phase margin 73.4° (tt) and 79.0° (fast_hot) in the loop bench (slow_cold stopped on a timestep at Q1); `wake` at tt, schematic: wake_ramp_held 0.0071 / 0.1645 %, met; but on the 100 µs ramp the core stalled near 0.53 V from 54 to 72 µs and then overshot to 2.53 V, READY came at 131.5 µs, and the first wake-up peaked at 1.119 V. With Cc back on FB and the twin on FA, the same cascodes still overshot to 2.43 V on core_ramp.sp: the cascodes and their bias, not the compensation node, break the start-up on a ramp. At slow_cold the two diodes need 1.72 V and leave the gate near VSS at 1.8 V |

A fourth attempt kept the compensation where the start-up expects it and moved only the twin:

| Attempt | What it did | Result |
|---|---|---|
| 4 | the cascodes of attempt 3 with the gate stack on a stronger sink (0.32/20 µm) and no capacitor on it; Cc on FB as before, and the twin from the output-side cascode's source to VSS, where it takes the same current out of the output at once, with no path through the mirror | loop margins from the AC run: 72.8° and 25.1 dB (tt), 78.2° and 21.8 dB (slow_cold); core_ramp.sp at tt: no dip after the ramp, but VREF 0.5 % low for as long as AVDD ramps (0.9985 against 1.0036 V) and 4.1 % low at fast_hot; the start-up on the ramp overshot to 1.38 V (tt) and 1.42 V (slow_cold), since the twin holds that source at VSS until the power-on reset lets the load switch close, and below about 1.9 V the gate stack starves and the cascode, now a closed switch, puts the twin on OTA. With one 0.5/30 µm diode for the gate the overshoot was 1.22 V (tt), 1.04 V (slow_cold) and 1.05 V (fast_hot), and the error during the ramp at fast_hot stayed 4.2 %: only FB now takes the Miller current, its cascode carries 80 nA less than FA's, FB sits 13 mV above FA, with the sinks' drains at only 0.30 V at fast_hot, and the OTA holds 2.86 mV of offset while AVDD ramps; with the twin back on FA, which moves both fold nodes alike, the same cascodes hold 39 µV (core_ramp.sp, run by hand, fast_hot) |

Status: not mended. The core is unchanged and row wake_ramp_held is listed with the figures of the runs above. The start-up (kick, the hold on OTA, the detector) was sized on the uncascoded loads and has to be reworked with the cascodes; a cascode bias that needs less than 1.5 V at slow_cold, is there as soon as PD falls and does not follow VG is the other open part.
