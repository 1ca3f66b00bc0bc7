# Benches: a d_cosim time reversal lost two runs

What failed: in the CI run on 0c3defc, `startup` at fast_hot and 1.8 V and `tc` at slow_cold and 3.6 V (its −21 °C point) gave no value. Both ended with "time reversal ... in Icarus Shim VPI", once on the first run and once on the retry at 0.9 of the largest step.

Cause: ngspice rejected a time step after Icarus had already run past it, so the controller saw its inputs late. `kapseg/bench.py` does not take such a run and makes it again with a smaller largest step. It used to retry once only. The start-up's new instances changed the time steps, and the one retry met a reversal too.

Fix: up to three retries, at 0.9, 0.75 and 0.6 of the deck's largest step. A run that still reverses fails, and so does any other error (`tests/test_bench.py`). In the CI run on f0f536e no run met a reversal, so the added retries were not used there. Both runs gave values: startup at fast_hot and 1.8 V read 0.9959 V, and tc at slow_cold and 3.6 V read 26.49 ppm/°C. The retries themselves have been run only by the tests.

A later failure: with the loads at 2.1/21 µm (a trial core, doc/failures/wake-hot-low-supply.md, not kept), `wake`'s 100 µs ramp case at slow_cold, 1.8 V and 125 °C reversed at 116.5 µs on the first run and on all three retries, by 0.5 to 0.8 ns each time. The same deck run by hand on Sparse, and on KLU with `reltol=5e-5`, reversed at the same point by 0.3 to 0.8 ns, so no retry can help there. A tolerance that let a run with reversals under 10 ns stand was tried and withdrawn with the trial core, since it would loosen the bench's rule that a reversed run is not taken. The present core has not met such a reversal in CI.
