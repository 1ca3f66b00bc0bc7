# startup: the core relaxed between kick and collapse

What failed: in `core_start` the core came up, overshot to about twice its current, fell back through its operating point to half of it, and was kicked again, in a cycle of 5 to 10 µs that never ended at tt and slow_cold_hv.

Where: bench `core_start`, every crossing at 3.3 V and 3.6 V, with a square-law PMOS kick and the detector's threshold at 12 % of the Q1 branch.

Causes, each confirmed by the waveforms of K, node A and the core current:
- The detector watched the Q3 copy (VPT), which lags by microseconds; a one-unit Q4 into its own diode (VPD) still took 0.5 µs to charge VPD at 30 nA.
- While Q1 is off, node A is 1.7 MΩ of R2 against 0.7 pF of npn: it lags the mirror current by about 1 µs, so the detector saw the core's current late whatever its own speed.
- The kick into the OTA output was a PMOS at fixed gate drive, 0.8 µA at 3.3 V and 1.5 µA at 3.6 V, and charged that node past its operating point before the detector answered.
- After the overshoot the first stage sat at its lower rail; with its tail at 0.75 times the branch current it took 10 µs to slew back through the Miller capacitor, and the core current fell to half, where Q1 is off (V_BE about 100 mV low) and the 12 % threshold fired the kick again.

Fix: Q4 is a full copy of Q1 (eight units) into VPD; the detector's threshold is 3 % of the branch; the OTA tail is 1.5 times the branch current; the kick is twice a reference leg (rhigh, 0.1 µA at 1.8 V to 0.35 µA at 3.6 V), so it varies 3.5 times over the supply range instead of 15 times. `core_start` now settles at all five crossings without a second kick (schematic; figures in the block results).
