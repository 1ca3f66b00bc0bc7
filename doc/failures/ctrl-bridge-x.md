# ctrl: X from the input bridge counted as clock edges

What failed: at tt, READY rose 22.5 us after EN instead of about 38.5 us, and a cold word held for only two samples replaced the accepted word.

Where: bench `ctrl`, crossing tt, with inputs buffered by kit cells and the `adc_bridge` set to `in_low=0.45 in_high=0.65`.

Cause: the `adc_bridge` sends UNKNOWN while its input lies between `in_low` and `in_high`. A sharp edge gives one time point inside that band, so CLK went 0, X, 1. Icarus counts both 0 to X and X to 1 as rising edges, so every counter ran at twice the clock rate. An X on a C input could also have been captured by the synchroniser.

Fix: one threshold, `in_low = in_high = dvdd/2`, so the bridge sends only 0 or 1. READY then rose 38.5 us after EN and the two-sample glitch was rejected at tt, slow_cold and fast_hot.
