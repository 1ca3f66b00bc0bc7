# startup: core_ok rose on a slow AVDD ramp while VREF was still supply-limited

What failed: on a 10 ms AVDD ramp to 1.8 V at 125 °C with PD low, `core_ok` first rose at AVDD of 0.66 V with VREF at 0.30 V, when it depended on the detector and the output-headroom check alone. After the regulation check was added (below) it rose at 1.63 V at ff, and VREF 42 µs later (36 µs since the hold-off was shortened), the earliest that READY can follow, was still 0.29 % below its value at the end of the ramp, against 0.2 %.

Where: `benches/blocks/slow_ramp.sp` (core, start-up and ladder, schematic), run by `scripts/blockrun.py` and, since the fix, as the row slow_ramp_settled of `signoff/kapseg.toml` at 1.8 V and 125 °C at every corner.

Cause: the detector compares core currents, which are right long before the supply lets the loop regulate. The headroom check on the output mirror trips in weak inversion, about 0.15 V inside saturation at 27 °C, but less at 125 °C, where VREF still climbed by 3.4 mV between AVDD of 1.63 and 1.8 V.

Fix: two checks hold `core_ok` low. The regulation check (an NMOS from VG with its gate on the OTA output) trips once the second stage runs out of range, which is where the loop loses control. The output-headroom device was widened from 8/1 to 16/1 µm and its sink made three times weaker (L 80 to 240 µm), which moves the release up by about 0.1 V. On the same bench `core_ok` now rises at AVDD of 1.53 V (ss, −40 °C), 1.61 V (tt, 27 °C) and 1.73 to 1.75 V (125 °C, every process), and the error 42 µs later was 0.01 to 0.10 % (`blockrun.py`, fast_hot_lv, slow_cold and tt at 125 °C, and slow_cold and tt at their own temperatures). Note that the hot, slow case leaves 45 mV between the release and the 1.8 V minimum supply.

## Second failure: `core_ok` at AVDD 0.78 V with a dead first stage

What failed: after the OTA's rework, the same ramp at 1.8 V and 125 °C let `core_ok` rise at AVDD 0.78 V (ff) and 0.90 V (tt) with VREF at 0.3 V (CI run on 584734c and `blockrun.py`, schematic), and ngspice stopped at ff and ss with a timestep too small on Q1.

Cause: below about 1.5 V the OTA's diode-side load leaves its cascode no room. Its drain D, AVDD less a load's VSG (about 1.0 V in strong inversion), falls to its source FA, which sits within 20 mV of VBT at every corner (AVDD ramped down from 1.8 V after a start, `blockrun.py`, tt, ss and ff at 125 °C, ss and ff at −40 °C, tt at 27 °C). With D = FA the first stage has no gain, but its output still sits where the second stage's PMOS conducts, so the regulation check passes, and the detector's reference leg, starved at that supply, lets K rise once Q1 carries a few nA. Read against D − FA, VREF is within 0.2 % of its 1.8 V value down to D − FA of about 0 at ss, −40 °C (AVDD 1.6 V), and about 0.05 V at tt, 27 °C (1.6 V).

Attempt 1 (recorded before): a window on the second stage's current, I2/2 to 4 I2; `core_ok` still rose at 0.78 V.

Attempt 2: a replica of half the first stage in `startup` (tail from VG, pair on VBT, cascode and sink at about the real devices' current densities), whose PMOS at 1.2 times a load's density compares AVDD less a load's VSG with the rebuilt FA. With half the final currents it released at D − FA of 49 mV (AVDD 1.42 V at ss, 125 °C) and held `core_ok` low at 0.78 and 0.9 V (`blockrun.py`, schematic, tt, ss and ff at 125 °C); its FR sits within 13 mV of FA (`core_start.sp`, ss 1.8 V −40 °C, tt 3.3 V 27 °C, ff 3.6 V 125 °C). A first form, gated off once `core_ok` was high and held by a latch, flipped at AVDD 0.78 V, where the NOR's inputs sit between logic levels, and was dropped; the replica now runs all the time, 100 nA at 27 °C (iq 6.253 against 6.155 µA, `signoff sim iq` at tt). Its sinks first added 108 µm² of gate to the OTA's sink bias and took the loop's phase margin from 62.3 to 59.4° at slow_cold (55.7 to 53.2° at tt); shorter sinks add 36 µm² and leave 61.0° (54.5° at tt, 53.7° at fast_hot) (`signoff sim loop`, extracted core). At `core_start.sp` `core_ok` came 0.1 to 0.25 µs later and VREF at 100 µs did not move (ss, −40 °C, 1.8 V). The release leaves `core_ok` at 1.8 V, ss, −40 °C about 50 mV of D − FA to spare (99 mV there), which no mismatch run at that corner has checked. In the `wake` bench's ramp case at slow_cold `core_ok` now rises at 104.3 µs, 4.3 µs after AVDD reaches 1.8 V (123 µs with the longer sinks), and READY at 141.5 µs; the wake-ups there took 55.5 and 50.5 µs (`signoff sim wake`, slow_cold, extracted core). With the replica `core_ok` first rose at AVDD 1.72 to 1.74 V at every corner on the 10 ms ramp (`signoff sim slow_ramp`, extracted core), held back there by the output-headroom check.

What that run then showed: `core_ok`'s first rise takes the floor off the OTA's bias and opens the handover clamp, VREF rings by up to 15 mV, the output-headroom check trips again, and `core_ok` falls and rises once or twice more within 15 to 40 µs. VREF 36 µs after the first rise was 1.44 % (tt), 0.15 % (ss) and 1.20 % (ff) off. Each fall of `core_ok` resets the controller (asynchronous assertion), so READY can follow only the last rise: the bench now takes that one, and prints the first as `ok_first_ms`. Taken from the last rise, the bench gives 0.069 % (tt), 0.048 % (ss) and 0.091 % (ff) (`signoff sim slow_ramp`, extracted core). The chatter has no hysteresis to stop it; it is harmless to READY, which stays low through it.

A slip in that cut: HR was also pulled to VSS in power-down, where FR is low and XRQ conducts, so power-down drew 1.28 to 1.49 µA (row power_down, CI run on 0c3defc). HR is now left to XRQ in power-down, where PD holds `core_ok` low by itself: 26.0 and 17.9 nA at fast_hot (CI run on f0f536e).

Bench: steps of at most 0.2 µs in `slow_ramp.sp`. With 2 µs ngspice stopped with a timestep too small on Q1 at 5.7 ms at ss, 125 °C, where the start-up relaxes below the first stage's headroom; with 0.2 µs the run completed. The same deck under `blockrun.py` (schematic core) still stops at tt and ff; under `signoff sim` (extracted core) all three corners completed.
