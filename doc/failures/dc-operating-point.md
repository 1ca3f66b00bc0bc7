# benches: DC operating point not found away from tt

What failed: `.op` of the whole core gave NaN at ss and ff, found the zero-current state at slow_cold, or stopped with "timestep too small" in its transient fallback; node sets that worked at tt gave NaN elsewhere.

Where: `core_dc` and `loop_core`, slow_cold and fast_hot.

Cause: the self-biased core has two states, and the start-up circuit adds a latch-like detector; Newton iterations from zero fall into the wrong state or diverge in the PSP models, and no single set of node guesses suits every corner.

Fix: the loop bench pins VG through a 1 TH inductor to a source, which removes the feedback from the DC problem, sweeps the source and then refines it until the pin carries no current (under 10 nA of a 0.2 µA diode); that is the closed loop's own point, and at 10 Hz and above the inductor is open. Benches that need VREF or a current take it from a transient start, as the part would start.

Later: after the start-up gained its headroom and range checks, the DC temperature sweeps `core_dc` and `units_dc` found no operating point even at tt. `core_dc` was removed, since `scripts/core_tc.py` runs the analog part from a transient start at each temperature, and `units_dc` now starts the same way at one temperature per run.
