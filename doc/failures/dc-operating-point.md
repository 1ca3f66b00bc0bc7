# benches: DC operating point not found away from tt

What failed: `.op` of the whole core gave NaN at ss and ff, found the zero-current state at slow_cold, or stopped with "timestep too small" in its transient fallback; node sets that worked at tt gave NaN elsewhere.

Where: `core_dc` and `loop_core`, slow_cold and fast_hot.

Cause: the self-biased core has two states, and the start-up circuit adds a latch-like detector; Newton iterations from zero fall into the wrong state or diverge in the PSP models, and no single set of node guesses suits every corner.

Fix: the loop bench pins VG through a 1 TH inductor to a source, which removes the feedback from the DC problem, sweeps the source and then refines it until the pin carries no current (under 10 nA of a 0.2 µA diode); that is the closed loop's own point, and at 10 Hz and above the inductor is open. Benches that need VREF or a current take it from a transient start, as the part would start.

Later: after the start-up gained its headroom and range checks, the DC temperature sweeps `core_dc` and `units_dc` found no operating point even at tt. `core_dc` was removed, since `scripts/core_tc.py` runs the analog part from a transient start at each temperature, and `units_dc` now starts the same way at one temperature per run.

Later again: with the folded-cascode OTA and the extracted core, the pinned operating point of the whole-macro `loop` bench failed at slow_cold (transient fallback, timestep too small on a Q1 unit; CI run on 65f1265), and pinned to the start-up transient's VG (rounded to 1 µV) it needed 1.7 µA, with its own VG 19 µV away. `loop_start` now writes every node voltage at its end (`wrnodev`). `loop` tries the pin first, and when ngspice finds no pinned point or the pin carries over 200 nA, it gives those voltages to the operating point as `.nodeset` instead (`benches/runs/loop.sp`); either way the bench fails unless VREF there lies within 1 mV of the transient's end. Neither way converges everywhere: the node voltages led to NaN at fast_hot, where the pin held with 14.7 nA, and at tt the pin carried 202 nA. In the CI run on 584734c the pin served at fast_hot and the node voltages at tt and slow_cold, with VREF 0.002 to 0.137 mV from the transient's. In the same runs, the whole macro's `tc` operating point at 0 s went to NaN at fast_hot, 1.8 V and −21 °C with DVDD already up and AVDD at 0 V, on the schematic core too; `tc` now ramps DVDD with AVDD, so that every node starts at 0 V.
