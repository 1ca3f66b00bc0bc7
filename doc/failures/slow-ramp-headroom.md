# startup: core_ok rose on a slow AVDD ramp while VREF was still supply-limited

What failed: on a 10 ms AVDD ramp to 1.8 V at 125 °C with PD low, `core_ok` first rose at AVDD of 0.66 V with VREF at 0.30 V, when it depended on the detector and the output-headroom check alone. After the regulation check was added (below) it rose at 1.63 V at ff, and VREF 42 µs later (36 µs since the hold-off was shortened), the earliest that READY can follow, was still 0.29 % below its value at the end of the ramp, against 0.2 %.

Where: `benches/blocks/slow_ramp.sp` (core, start-up and ladder, schematic), run by `scripts/blockrun.py` and, since the fix, as the row slow_ramp_settled of `signoff/kapseg.toml` at 1.8 V and 125 °C at every corner.

Cause: the detector compares core currents, which are right long before the supply lets the loop regulate. The headroom check on the output mirror trips in weak inversion, about 0.15 V inside saturation at 27 °C, but less at 125 °C, where VREF still climbed by 3.4 mV between AVDD of 1.63 and 1.8 V.

Fix: two checks hold `core_ok` low. The regulation check (an NMOS from VG with its gate on the OTA output) trips once the second stage runs out of range, which is where the loop loses control. The output-headroom device was widened from 8/1 to 16/1 µm and its sink made three times weaker (L 80 to 240 µm), which moves the release up by about 0.1 V. On the same bench `core_ok` now rises at AVDD of 1.53 V (ss, −40 °C), 1.61 V (tt, 27 °C) and 1.73 to 1.75 V (125 °C, every process), and the error 42 µs later was 0.01 to 0.10 % (`blockrun.py`, fast_hot_lv, slow_cold and tt at 125 °C, and slow_cold and tt at their own temperatures). Note that the hot, slow case leaves 45 mV between the release and the 1.8 V minimum supply.
