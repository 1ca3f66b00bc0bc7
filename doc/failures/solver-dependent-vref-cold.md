# VREF 0.63 mV apart on KLU and Sparse at slow_cold, −40 °C

What was seen: `func` at slow_cold read VREF 0.997066 V on Sparse (the whole-macro deck, where KLU found no initial point with DVDD up from time zero) and 0.997692 V on KLU once DVDD ramps with AVDD, with READY at 57.544 / 57.510 µs in both (working tree after e66034a, run by hand, extracted core). The tc bench's short run at −40 °C, slow_cold, 1.8 V, code 8, run twice from one deck with only the solver changed, gave the same gap: 0.997665 V on KLU and 0.997038 V on Sparse at 80 µs (5,046 and 5,054 time points). The model bench's transistor point there reads 0.99767 V (KLU).

What the node voltages at 80 µs of that pair show (`wrnodev`, both runs): IOUT is 0.063 % higher on KLU (every ladder segment's voltage grows by that share, and VRC by 0.056 %), while VG differs by less than 20 µV; the OTA's bias VBN, its output OTA, VPD, VPT and D differ by 0.11 to 0.17 mV, and nodes that nothing holds once the start-up has handed over differ by tens of millivolts: KG1 in the start-up's gate stack (0.716 / 0.763 V), CL and CL1 between the clamp's two off switches (1.140 / 1.163 V and 0.754 / 0.767 V), the disabled units' switched drains NO (1.770 / 1.800 V) and the comparators' XD (1.727 / 1.752 V).

Cause: not found. A node that only leakage holds at −40 °C keeps what the start-up's transient left on it, which each solver's steps leave differently; where such a node sits on a device that feeds the core, VREF depends on the run's history. Which of these nodes moves IOUT has not been read off yet.

What was done meanwhile: every deck now starts with DVDD at 0 V and ramps it over 0.5 µs (with AVDD, or before AVDD's own ramp in `startup` and `wake`'s AVDD ramp, which keep DVDD up first, as a part may see), so that KLU finds the initial point with the controller at −40 °C and every bench at that corner is solved by KLU, as the trim search and `tc` are. `startup` at slow_cold on KLU (run by hand after the CI run on 43f9352) read VREF 1.001420 / 1.001619 V and 1.002508 / 1.002614 V at 1.8 / 3.6 V, 0.63 mV above the Sparse figures of that CI run, and peaks within 0.6 mV of them, in 653 and 733 CPU s against 2,265 and 2,529. `wake` at slow_cold on KLU gave the CI run's READY times, errors at READY and peaks (within 0.3 mV) in 1,055 CPU s against 1,887, but `core_ok` rose first 38.7 µs into the 100 µs ramp instead of 101.3 µs: it chatters on a ramp (listed as core_ok_hysteresis), and where its first rise falls depends on the solver. The 0.63 mV is within row function's 1 % but is the size of the tc rows' margins at slow_cold.
