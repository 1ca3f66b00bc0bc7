# READY rises while VREF is still climbing at 125 °C on a 1.8 V supply

What failed: the wake settling limit (VREF within 0.2 % of its final value when READY rises) at AVDD 1.8 V and 125 °C with each corner's transistors and passives, a crossing of the specification's every corner that the project's three corners leave out. `signoff sim signoff/kapseg.toml wake --corner tt,slow_cold,fast_hot --at vdd=1.8 --at temp=125` on the tree of 54ae50c, extracted core, read VREF's error at READY in the first wake-up, the second after 20 µs of power-down and on the 100 µs AVDD ramp:

| Corner at 1.8 V, 125 °C | Error at READY | EN rising to READY |
|---|---|---|
| tt | 0.148 / 0.837 / 0.085 % | 46.5 / 45.5 µs |
| slow_cold (ss, wcs) | 0.786 / 0.271 / 4.944 % | 47.5 / 54.5 µs |
| fast_hot (ff, bcs) | 0.030 / 0.132 / 0.007 % | 44.5 / 43.5 µs |

EN to READY stays within 60 µs there. Each of these runs took about 1,650 to 1,700 CPU s. Written as two rows of `wake` with at = {vdd = 1.8, temp = 125} (wake_hot_low_supply and wake_settled_hot_low_supply), the same figures came out of the clean-clone CI run on 9fcfb9e, but that run took 131 minutes (22:34 to 00:45; spec check 6,738 s against 3,723 s in the run on 54ae50c without them) against the landing's limit of 120: their three runs were created 73 to 76 minutes in, after every other bench's runs, and slow_ramp's three only after them, the last at 101 minutes. So the rows are not in CI; the crossing is listed under wake_hot_low_supply in signoff/pending.

Where: the core with its start-up and ladder alone, a copy of `benches/blocks/core_start.sp` that runs its first start only and saves the OTA's nodes, schematic core, `scripts/blockrun.py` at tt and ss with `--vdd 1.8 --temp 125`, run by hand. READY is taken 36.5 µs after `core_ok`'s last rise, where the controller's count puts it. `core_ok` rises last at 11.1 µs (tt) and 12.2 µs (ss), 9 and 10 µs after PD falls, with VREF 0.46 V and 0.37 V; 36.5 µs later VREF is 1.19 % (tt) and 3.48 % (ss) low, and it stays within 0.2 % only from 60.1 and 70.3 µs. At tt the same run at 3.3 V and 125 °C is as slow (0.15 % low at 60 µs), and at 1.8 V and 27 °C it is within 0.2 % from about 42 µs: the loop is slow at 125 °C whatever the supply.

Cause, from the same runs with device currents saved:

- The start-up hands over early at 125 °C. Its detector K rises once Q1 carries 3 % of its branch, since at low current the R2 branches take almost all of it when hot: in these runs VREF was at 35 % of its final value when K rose at 125 °C (tt and ss, 1.8 V), against 46 % at tt, 3.3 V, 27 °C and 59 % at slow_cold. `core_ok` follows within 1 to 2 µs.
- After the hand-over the first stage is starved. At 10 to 12 µs the pair carries 5 to 13 nA a side while its sinks take 92 to 142 nA: the tail's gate TB (two 4/16 µm PMOS) starts at AVDD and is pulled down only by the tail copy's current, so the tail reaches its share of the sinks' bias only after about 8 µs. Meanwhile OTA falls, VG rises by 50 mV and VREF stalls near 0.56 V for 4 µs.
- The slowest mode of the loop has a time constant of about 7 µs at tt, 125 °C (against about 5 µs at 27 °C), set by the load mirror's gate D, two loads of 360 µm²: with loads of a sixteenth of that area it falls to 3.7 µs.

Attempts, each on a copy of the core or start-up, figures as above (error 36.5 µs after `core_ok`'s last rise, tt / ss), phase margin from `signoff sim ... loop` on a copy of the tree:

| Attempt | What it did | Result |
|---|---|---|
| 1 | Cc from 40 to 32 µm | tt −0.66 % (ss not run); phase margin 60.6° at slow_cold (schematic) |
| 2 | the OTA's bias from the Q1 copy (VPD), so that it grows with temperature | tt −8.3 %: the bias follows Q1, which carries almost nothing at low core current |
| 3 | the OTA's bias 1.5 and 2 times (XMBP 3.15/30 and 4.2/30 µm) | tt −0.36 % and −0.10 %; at 2 times VREF at slow_cold settled at 1.097 V against 1.006 V; 1.5 times adds about 0.9 µA, above the 7 µA of row iq (estimate, not run) |
| 4 | the floor under VBN ten times larger (one reference leg) and never removed | tt −0.05 %, within 0.2 % from 40.5 µs; not kept, since the leg follows AVDD and at 3.3 V would about double the OTA's currents (estimate, not run) |
| 5 | the tail mirror at a quarter and a sixteenth of its area (2/8 and 1/4 µm) | the stall is gone, but tt −1.11 % and ss −3.08 %: the slow mode stays |
| 6 | attempt 5 (2/8 µm) with the loads at a sixteenth, a quarter and an eighth of their area and Cc 28 to 36 µm | loads 1.5/15 µm and Cc 28 µm: tt −0.012 % and ss −0.005 %, but 42.3° at slow_cold (schematic); loads 3/30 µm and Cc 32 µm: −0.049 / −0.119 %, 52.7° (schematic) and 36.3° (extracted); loads 2.1/21 µm and Cc 36 µm: −0.038 / −0.117 %, 56.0° and 59.9° at slow_cold and tt (schematic), 43.1° and 47.1° with a 10.2 dB gain margin (extracted), against 45° |
| 7 | the kick's small part held on until `core_ok` instead of K | no change: `core_ok` rises within 0.5 µs of K |

Attempts 8 to 10 were drawn and run in a clean-clone CI run (commit 2587a81, reverted after it):

- 8: attempt 6's loads (2.1/21 µm) and tail (2/8 µm) with Cc at 40 µm, and a layout that keeps the first stage's output light. Taking the extracted capacitors off one group of nets at a time in the loop bench (slow_cold, Cc 36 µm) had shown where the drawn margin went: those on OTA and OL gave back 5.6°, on D and DL 1.8°, on FA, FB and TL 1.4° and on VG and VGA 0.5°. So OTA's load, not its coupling to D, was the cost. The layout gave OTA and OL a free track on either side in every channel, set the cascodes' block beside the loads' block and put AVDD's trunk between D's and OTA's. The extracted capacitance of OTA and OL together went from 226 to 103 fF and that of D from 288 to 142 fF.
- 9: attempt 8 with XCB at 55 fF instead of 35 fF, since the new layout had moved wake's 100 µs ramp case at fast_hot to 0.289 % (VREF 2.9 mV high at READY).
- 10: attempt 9 with D and DL on free tracks too.

| Figure | Attempt 8 | Attempt 9 | Attempt 10 |
|---|---|---|---|
| loop, phase margin at tt / slow_cold / fast_hot | 57.6° / 53.0° / 61.7° | 57.4° / 52.7° (CI run) | not run |
| wake at 1.8 V, 125 °C, error at READY, tt (first / second / ramp) | 0.036 / 0.063 / 0.004 % | 0.062 % at most (`signoff sim`) | not run |
| same, ss | 0.077 / 0.012 / 0.218 % | 0.220 % on the ramp (deck by hand) | 0.208 % on the ramp (deck by hand) |
| same, ff | 0.004 / 0.012 / 0.000 % | 0.000 % at most (`signoff sim`) | not run |
| wake's 100 µs ramp case at tt / fast_hot (corner supplies) | 0.040 / 0.289 % | 0.134 / 0.132 % (CI run) | 0.234 / 0.044 % (deck by hand) |
| spread, sigma/mean on row spread's 30 seeds | not run | 1.593 % (CI run), against 1.5 % | not run |

Attempt 8's figures come from `signoff sim` runs on the tree of c7cf73d with its changes; the slow_cold wake run first stopped on d_cosim time reversals of under 1 ns at 116.5 µs, which no retry moved (doc/failures/cosim-time-reversal.md), and ran through on a bench that took reversals under 10 ns, which was withdrawn with the trial core, so its ramp figure of 0.218 % stands on that looser rule. Attempt 9 met both wake-ups at every corner and 1.8 V, 125 °C, but row spread went from 1.28 % to 1.593 %. Scaled from the loads' share of the spread at 360 µm² (0.156 %, ten schematic seeds), their 44 µm² had been expected to give about 1.35 %. A row that held was lost, so the change was reverted.

So the loads must keep their area for matching while their gate must settle fast. The next attempt keeps the present loads and speeds their gate instead (a buffered mirror gate, within the 0.7 µA that row iq leaves), with attempt 8's layout for the phase margin.

Status: not mended. The core and start-up are unchanged, and the crossing is listed under wake_hot_low_supply with the figures of the first table above. Attempt 9 meets it on the drawn core, but for the ss ramp case (0.220 %), and loses row spread.
