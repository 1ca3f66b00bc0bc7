# line: VREF read while it still recovered from each supply ramp

What failed: `line` averaged VREF over the last 5 µs of each supply step, 30 µs after each 10 µs ramp, and printed no check of it. In the clean-clone CI run on 43f9352 VREF moved 2.3 mV (tt) and 4.4 mV (fast_hot) over those windows at 2.4, 3.0 and 3.6 V (spans read from the run's waveforms; the sign-off run on 6eceace, with the whole-macro deck, shows the same). Each ramp of AVDD pulls VREF down by about 20 mV, and the core takes tens of microseconds to recover. The figures then made VREF look 4.3 mV higher at 1.8 V than at 2.4 V at fast_hot, which was listed as an unexplained line_low_supply_hot.

Fix: each supply is now held 90 µs after its ramp (`LINE_HOLD` in kapseg/bench.py, which writes AVDD's PWL), the bench prints VREF's span over each window as `vref_span_at_XXdv_mv` and fails a step that moved more than 0.1 mV. Run by hand after that CI run (extracted core): every span at most 0.0006 mV; VREF 1.000401, 1.001857, 1.002150, 1.002508 V at fast_hot (0.117 %/V, rising with AVDD, and at 3.6 V the same as `func` there) and 0.997147, 0.997531, 0.997671, 0.997682 V at tt (0.030 %/V), in 478 and 518 CPU s; at slow_cold 1.001631, 1.002175, 1.002427, 1.002614 V (0.055 %/V, spans at most 0.014 mV) in 624 CPU s.
