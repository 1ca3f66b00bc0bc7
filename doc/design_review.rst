Design review
=============

The plan was reviewed before design work by reading it against the specification and the kit's model cards, with hand arithmetic and no simulation. Each finding below names the case that fails, how serious it is, what the design does about it, and the run that covers it with what that run showed. A second reading of the plan gave the three cases at the end. All figures are from the schematic, and each names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 3 22 22 6 22 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - 1
     - The core's starting values assumed a silicon V_BE; with the kit's npn13G2 (0.64 V at 0.4 µA, about −1.4 mV/K) the zero-TC sum is about 1.03 V.
     - First values gave VREF 0.987 V and +0.57 mV/K; R2/R1 set for zero TC would give 0.82 V, outside the trim.
     - serious
     - Values recomputed from the kit's V_BE(T, I) (`scripts/gmid.py`) and then set by the benches.
     - `make core_tc` (analog part, units held off, code 8, 13 temperatures, runs of 60 µs, on the circuit of commit 71aee55): VREF at 27 °C 1.00176 V (tt, 3.3 V), 1.00532 V (slow_cold, 1.8 V) and 0.99879 V (fast_hot, 3.6 V). The line through the end points rises 7.7 µV/K (tt) and 16.1 µV/K (slow_cold) and falls 5.9 µV/K at fast_hot from −25 °C up (its −40 °C point was still settling at 60 µs). The core alone has a box TC of 12.3 ppm/°C (tt) and 17.8 ppm/°C (slow_cold). Row tc on the whole circuit (CI run on commit 71aee55) is met at every corner and supply: 4.71 and 3.11 ppm/°C (tt), 12.17 and 9.35 ppm/°C (slow_cold) and 7.43 and 5.11 ppm/°C (fast_hot) at 1.8 and 3.6 V, and 2.24 ppm/°C at tt and 3.3 V for the stretch row. It reached that only after the trim switches were widened (doc/failures/tc-low-supply-hot.md).
   * - 2
     - The bow's sign depends on the resistor type: rhigh bends the hot end up, which PMOS units that can only raise VREF cannot correct.
     - With rhigh the box becomes about 3.8 mV against 3.3 mV.
     - serious
     - Every resistor that sets VREF is rppd; unit end currents sized from the core-only bow.
     - Same `make core_tc` runs: the curve lies above its end-to-end line by up to 1.34 mV (tt), 1.42 mV (slow_cold) and 1.12 mV (fast_hot), so the core's bow bends both ends down and the units, which only add current, lift them back. Runs of 30 µs had shown a dip and a rising hot end at tt and slow_cold, but their slow_cold points were still settling, and those figures were dropped.
   * - 3
     - npn mismatch was left out of the spread budget: the kit draws a 10 % IS error per npn instance, whatever its size.
     - A single Q1 and an Nx=8 Q2 give sigma/mean of 2.7 to 3.5 %.
     - serious
     - Q1, Q2 and Q3 built from 8, 64 and 8 separate instances.
     - `spread` at tt as built, 30 seeds (CI run on commit 71aee55): 3.73 % sigma/mean. The npn arrays are not the cause: with mismatch on one group at a time the OTA's load mirror gives 2.9 mV of input offset and nearly all of the spread (doc/failures/spread-ota-load-offset.md). The single-instance pair was run once (signoff sim spread at tt, on a copy of commit 6406ede with Q1 as one Nx=8 and Q2 as one Nx=64 instance), but every one of its 30 runs stopped at 5 ns with "timestep too small" on VG, so it gave no figure, and it was not pursued further. Row spread is not met and is listed.
   * - 4
     - Start-up released too early: at 30 % of nominal current the OTA's restoring drive is below its offset, and a starved threshold moves with supply.
     - About 40 % of seeds park the core near 0.3 V.
     - serious
     - The detector compares a Q1 copy with a VG copy, against a reference leg from an 8 MΩ rhigh; `core_ok` also waits for output headroom and loop regulation.
     - `benches/blocks/startup_release.sp` (tt, mirror current forced by a slow V_SG ramp, on a tree before the trim switches were widened): release at 79 %, 62 % and 49 % of the balance-point current with 16.6, 22.9 and 31.9 mV of restoring drive at −40, 27 and 125 °C. At the five crossings of `make blocks` on commit 71aee55 the release comes at 41 to 81 % with 16.4 to 33.2 mV (doc/blocks/core.md). `make startup_seeds` (core, start-up and ladder, 30 seeds at tt and slow_cold, the same 30 runs started five at a time, on commit 1553455, before the trim switches were widened): every one of the 60 seeds started and raised `core_ok`, at 2.8 to 8.2 µs (tt) and 4.6 to 35.6 µs (slow_cold). None parked. VREF at 35 to 40 µs, untrimmed at code 8, was 0.950 to 1.086 V at tt. At slow_cold it was 0.652 to 0.967 V and still rising, as in the run without mismatch (0.883 V), so that window shows the start but not the final value there. `startup` and `func` on the 30 seeds were not run, for CPU time.
   * - 5
     - A 20 nA leg cannot slew the 1 to 2 pF mirror gate in time.
     - Moving the gate 0.95 V at 20 nA takes 40 to 105 µs.
     - serious
     - The kick is a copy of the reference leg (0.2 to 0.7 µA) sourced into the OTA's first-stage output, so the second stage pulls the gate down at I_kick/Cc.
     - `wake` prints the time from EN to 90 % of the mirror current (CI run on commit 71aee55): 1.5 µs (tt), 19.2 µs (slow_cold), 0.47 µs (fast_hot). At slow_cold the kick is only about 0.1 µA and slews the gate at 0.045 V/µs, so the target of 6 µs is missed, but READY still comes at 55.5 µs (row wake met). A kick three times stronger started the core at slow_cold in 16 µs but latched VREF at 1.3 to 1.8 V at 3.3 and 3.6 V, and was not kept.
   * - 6
     - READY was open loop: with EN high during an AVDD ramp it could rise before the core regulated.
     - On a 100 µs ramp READY rose at 27 µs with AVDD at 0.97 V.
     - serious
     - `core_ok` holds the controller in reset until the detector, the output headroom and the loop regulation all pass.
     - `wake`, case with a 100 µs AVDD ramp and EN high from t = 0, under wake_settled (CI run on commit 71aee55): 17.2 % (tt), 0.011 % (slow_cold) and 19.6 % (fast_hot). READY now follows the regulation, but VREF is 17 % high for as long as AVDD ramps, because the Miller capacitor carries Cc·dAVDD/dt into the first stage (doc/failures/ramp-miller-feedthrough.md). Row wake_settled is listed. The Icarus reset test (row logic_reset, `benches/logic/kapseg_ctrl_reset_tb.sv`) runs seven controllers from time zero, among them EN high from time zero with `core_ok` rising 4.3 µs later and EN toggled before the first clock edge. On the RTL as it was, six of the seven left the outputs X (2,156 unknown bits), because the reset request was a continuous assignment that Icarus settled before the flops waited for its fall; with the request in `always_comb` none did (0 of 2,239 checks, CI run on ec82b29; doc/failures/ctrl-reset-time-zero.md).
   * - 7
     - The OTA inputs sit on R2 taps of 0.3 to 0.55 MΩ loaded by the input pair and six comparator gates, a pole in the same decade as the mirror-gate pole.
     - Phase margin at 30° or below 0°.
     - serious
     - Unity gain near 100 kHz with 2.4 pF of Miller MIM and a 410 kΩ nulling resistor; the pair stays at 24/12 µm.
     - `loop` at every corner with the pair at its built size (CI run on commit 71aee55): 61.6°, 24.7 dB and 98 kHz unity gain (tt), 68.5°, 19.1 dB and 112 kHz (slow_cold), 57.4°, 29.1 dB and 77 kHz (fast_hot). The phase reaches −180° at 955, 978 and 937 kHz, and the dominant pole sits at 337, 318 and 387 Hz, with 51.5, 53.4 and 48.0 dB of DC loop gain. A pair four times larger (for the spread) put the margin at 39° at tt.
   * - 8
     - Trimming by PTAT copies breaks threshold tracking, and R1 switches at its top have no overdrive at 1.8 V, ss, cold.
     - Thresholds move 1.5 to 2 K per LSB away from the unit zeros.
     - moderate
     - Trim only by R1 segments, with R1 between Q2 and VSS (0 to 60 mV on the switches).
     - `make core_tc` at tt with codes 0, 8 and 15 (on the circuit of commit 71aee55, units off, 13 temperatures, so each switching temperature is a midpoint known to ±7.5 K): C1 to C6 switch at −17.5, −2.5, 12.5, 102.5 and 117.5 °C and above 125 °C at code 0 (VREF 0.956 V), at −32.5, −17.5, 12.5, 87.5, 102.5 and 117.5 °C at code 8 (1.0018 V), and below −40 °C and at −32.5, −2.5, 72.5, 87.5 and 102.5 °C at code 15 (1.051 V). Over the whole trim range the thresholds move by about 30 K, so about 2 K per LSB, as the finding expected. The unit currents at those temperatures were not measured, so whether the unit zeros move with them is open, and slow_cold was run at code 8 only.
   * - 9
     - `level_down` inverted the word, so the 27 °C word was no thermometer code and READY never rose.
     - 000111 became 111000.
     - moderate
     - `level_down` is two inverters on DVDD.
     - `func` at tt (CI run on commit 71aee55): READY at 36.5 µs and again at 44.5 µs, VREF 1.0016 V, row function_typical met. The controller bench through the shifter's polarity is not built yet.
   * - 10
     - The TC budget did not add up, the LSB left too much tilt, and the hysteresis was restated in kelvin wrongly.
     - 0.5 + 1.1 + 0.3 mV is 11.5 ppm/°C, above the stated 10.
     - moderate
     - 6 mV LSB (after the second reading, below), split restated; hysteresis 2.7 to 3.4 mV measured on the comparator bench.
     - `tc` rows print `trim_code` with each run (CI run on commit 71aee55): 8 at tt, 7 at slow_cold and 8 at fast_hot, at both supplies.
   * - 11
     - The EN shifter keeps its state without DVDD.
     - DVDD lost while running leaves the core on at about 4.8 µA.
     - moderate
     - `dvdd_sense` on AVDD forces PD while DVDD is absent.
     - `pd` has a second case in which DVDD (and EN, TRIM and CLK with it) falls at 70 µs with EN asserted, and its AVDD current is held to the power_down row (CI run on commit 71aee55, 3.6 V and 125 °C): 7.3 nA (tt), 4.3 nA (slow_cold) and 18.2 nA (fast_hot), against 15.5, 12.9 and 26.3 nA with EN low and DVDD present.
   * - 12
     - A stuck end bit of the word still gives a valid thermometer code.
     - C1 stuck at 0 or C6 stuck at 1 lets READY rise with one unit missing.
     - moderate
     - The design states what the word check covers; each stuck case is to be benched.
     - The controller's SystemVerilog bench (row logic_bench) holds each of the 36 cases, every bit stuck at 0 and at 1 at the −40, 27 and 125 °C words, to what the controller does: 18 leave the word unchanged, 14 keep READY low, and 4 raise READY with one unit wrong (C1 = 0 at −40 °C, C6 = 1 at 125 °C, C3 = 1 and C4 = 0 at 27 °C), as doc/controller.md states. The bench counted 0 failures in 206 cases (CI run on ec82b29), and 36 with a planted bubble in the thermometer check.
   * - 13
     - CI time had no margin.
     - About 82 ngspice runs and 23 ms of whole-circuit transient.
     - moderate
     - Trim search with CLK held, run once per process corner and shared by the benches; `tc` runs of 70 µs with READY and settling checked, temperatures run four at a time.
     - CPU seconds of every bench at every corner are in doc/results.md. The CI run on commit 71aee55 took 37 min 47 s on 8 cores (15,244 CPU seconds), over the 30 minutes. Its benches still searched once each, because the search's key took in a comment line that names the bench. With that fixed, the CI run on commit c723c20 searched three times, once per corner, and took 28 min 37 s (12,381 CPU seconds), with the same figures. The same tree took 29 min 50 s in a second CI run (commit 6406ede), so the margin is small. A search in four quarters side by side (commit a96ed38) took 30 min 20 s and 13,463 CPU seconds and was reverted. Since then `spread` averages over 25 to 30 µs instead of 35 to 40 µs, which gives 3.7316 % against 3.7320 % at tt (signoff sim spread). `tc` runs of 55 µs at the typical process read VREF up to 0.2 mV away from the 70 µs runs and moved the tt figures by up to 1.4 ppm/°C (signoff sim tc, tt), because VREF still creeps by about 0.3 mV over the following 100 µs, so `tc` keeps 70 µs. The CI run on commit 1625e3a then took 35 min 10 s and 14,708 CPU seconds, with less simulated than on c723c20, so the machine's speed varies by more than the margin. The CI time is not reliably within 30 minutes, and it is listed in `signoff/pending` (ci_time).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - Case
     - Held?
     - What was done
     - Test or run, and what it showed
   * - 1
     - On a slow AVDD ramp READY can rise while VREF is still limited by the supply, because `core_ok` compared core currents only.
     - yes
     - `core_ok` also waits for the loop's regulation (second stage in range) and for output headroom, with the headroom check made stricter, and, since the OTA's rework, for a replica of half its first stage to show the load-side cascode room to work (doc/failures/slow-ramp-headroom.md).
     - Row slow_ramp_settled (own row, `benches/blocks/slow_ramp.sp`, 10 ms ramp to 1.8 V, 125 °C, every process, READY taken 36 µs after `core_ok`'s last rise; CI run, extracted core): 0.069 % (tt), 0.048 % (slow_cold), 0.091 % (fast_hot), met, with `core_ok` last rising at AVDD 1.727 to 1.744 V. Before the replica, `core_ok` rose at AVDD 0.78 V (ff) with VREF at 0.3 V. The 10 ms ramp on the whole macro is not run (listed).
   * - 2
     - Trim steps of 3 mV cover only 1.4 to 2.4 sigma of the spread.
     - yes
     - R1's LSB doubled to 6 mV (code 0 to 15 spans 0.956 to 1.050 V at tt).
     - The 27 °C search prints its 16 VREF values into each run's search_codes.txt; the spread itself is 3.73 % and not met, so even 6 mV steps cover only 1.3 sigma of it.
   * - 3
     - Trimming again at each bench's own supply hides TC error at the supply corners.
     - yes
     - The search runs at 27 °C and AVDD 3.3 V at every corner, whatever the bench's supply, and its code is used at every supply and temperature of that corner.
     - `tc` at 1.8 and 3.6 V prints the same trim_code at each corner (CI run on commit 71aee55): 8 at tt, 7 at slow_cold and 8 at fast_hot. The search now runs once per process corner, and every bench of that corner reads the stored codes.

Repairs after the review of the first cut
-----------------------------------------

The first transistor-level cut of the whole macro was read as a design review: its netlists, benches, failure notes, the CI run's figures and the wake-up waveform. Each finding below was repaired. Figures marked "CI run" come from the `signoff run` of `.ci/run` named in `doc/results.md`; the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 3 22 22 6 22 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Repair
     - Test or run, and what it showed
   * - 14
     - Trim codes passed between benches through a store under `build/trim`.
     - Benches share no results, and a stored code would hide a fault that moves VREF.
     - serious
     - The store is gone. Every bench but the spread runs its own search in its own ngspice process: the analog part alone, started from PD's fall, at 27 °C and 3.3 V, VREF at codes 0, 8 and 15 each sampled once settled, fitted exactly to a + b/(c0 − code), and the nearest code taken.
     - Every bench prints `trim_code` (CI run: 9 at tt, 8 at slow_cold, 9 at fast_hot). `make trim_scan` (extracted core, on the tree of 8ac6d0b) put the 16-code scan beside the computed code: the computed code is the scan's nearest at every corner (tt code 9, +0.57 mV; slow_cold code 8, −0.89 mV; fast_hot code 9, −2.85 mV), with the fit's error at most 0.63 mV. An earlier scan, on the tree of 65f1265, had found a near tie at fast_hot decided the wrong way (code 10 at +3.28 mV against code 9 at −3.15 mV).
   * - 15
     - The wake row took only the first wake-up.
     - After 20 µs of power-down the second wake-up took 71.5 µs at slow_cold.
     - serious
     - `wake` prints `ready_us` for both wake-ups, and every node that the start-up and the core leave to float in power-down (the reference leg's diode, the cascode bias, the load mirror's gate, the tail's bias) is driven to the value the first start sees.
     - Row wake, both wake-ups at every corner (CI run): 41.5 and 40.5 µs at tt, 55.5 and 50.5 µs at slow_cold, 42.5 and 43.5 µs at fast_hot.
   * - 16
     - READY rose on a wrong VREF during an AVDD ramp.
     - With EN high and a 100 µs ramp, VREF was 17 to 20 % high when READY rose.
     - serious
     - OTA reworked into a folded cascode with a PMOS common-source second stage, so the Miller capacitor joins AVDD-referred nodes; nulling resistor moved to the second stage's side; second-stage bias made independent of AVDD (doc/failures/ramp-miller-feedthrough.md, doc/failures/ramp-second-stage-bias.md). On the drawn core the first stage's AVDD-referred trunks and fold strips lie side by side, and a 35 fF MIM from AVDD to B cancels the rest of VREF's term in dAVDD/dt.
     - Row wake_settled, ramp case (CI run, extracted core): 0.010 % at tt, 0.022 % at slow_cold and 0.192 % at fast_hot, met, with 0.008 % to spare at fast_hot. On the first drawn core it read 0.53 % at tt and 0.93 % at fast_hot, where the extracted couplings of the first stage carried the ramp into VREF; the drawn core's trunk and fold order and 35 fF from AVDD to B took the term out (doc/failures/ramp-extracted-parasitics.md; `make ramp_ac`, on the tree of 8ac6d0b: +0.13 mV at tt, −0.81 mV at slow_cold, +0.89 mV at fast_hot on the 100 µs ramp).
   * - 17
     - Spread 3.73 %.
     - The OTA's weak-inversion NMOS loads gave 2.9 mV of input offset.
     - serious
     - Sinks and loads at a gm/ID of 4.3 to 4.7 against 22 for a 64/8 µm pair; the npn arrays stay at 8 and 64 units (see the case 25 row below).
     - Row spread (CI run on 584734c): 1.490 % on 30 seeds, met, with 1.1 % not reached; on the samples that the start-up's new instances gave 1.625 % (CI run on 0c3defc) and 1.666 % (CI run on f0f536e), not met, and listed in `signoff/pending`. The table of shares is in `doc/results.md`.
   * - 18
     - Nothing noticed a second operating point of the loop.
     - A stronger kick latched VREF at 1.3 to 1.8 V; degenerated loads locked it at 3.1 V.
     - serious
     - The cascodes sit on the pair's common source, so the pair stays in saturation at any mirror current (doc/failures/ota-fold-high-current.md). `loop` opens the loop at the mirror gate, lets a source take VG from AVDD to 0 V over 400 µs and counts the sign changes of its current (row loop_operating_points, one at every corner).
     - Row loop_operating_points (CI run): one at every corner.
   * - 19
     - DC loop gain 48 to 53 dB against 70 dB.
     - The second stage had a diode load.
     - moderate
     - Folded-cascode first stage and a current-source load on the second stage.
     - `loop` prints `dc_gain_db` at every corner (CI run): 80.2 dB at tt, 82.1 dB at slow_cold, 76.8 dB at fast_hot.
   * - 20
     - VREF overshot to 1.09 V at the first wake-up and jumped 40 mV when EN fell.
     - A downstream LDO copies both.
     - moderate
     - `wake` prints the peak of VREF in each wake-up and its jump when EN falls. The start-up was reworked (doc/failures/startup-overshoot.md), but the peak is still above 1.05 V at tt and fast_hot.
     - `vref_peak_first_v`, `vref_peak_second_v`, `vref_peak_ramp_v` and `vref_jump_at_pd_mv` of `wake` (CI run, extracted core): first wake-up 1.81 V at tt, 1.08 V at slow_cold and 1.52 V at fast_hot, second 1.39, 1.00 and 1.58 V, jumps of 23 to 51 mV when EN falls; above 1.05 V, recorded and not met.
   * - 21
     - CI printed only part of the pending list.
     - Keys without a colon never appeared in the CI log.
     - moderate
     - `.ci/run` prints `signoff/pending` whole before the tests.
     - The CI log.
   * - 22
     - Three commands on a fresh machine.
     - A pip install before `make sim` and `make test`.
     - moderate
     - `make sim` and `make test` install the Python packages they need.
     - `.ci/run` calls `make test` alone, with an empty HOME.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 29

   * - #
     - Case
     - Held?
     - What was done
     - Test or run, and what it showed
   * - 23
     - The kick may not start the core through the reworked second stage: the Miller capacitor drags the first-stage output with VG and the second stage takes the kick's current.
     - yes
     - The kick holds the first-stage output by a wide PMOS diode a little above the second stage's threshold, and from the kick's end until `core_ok` a PMOS diode keeps it within a threshold of VG.
     - `benches/blocks/core_start.sp` at slow_cold with mismatch, seeds 1 to 8 (a copy printing the OTA's input offset at 35 to 40 µs and VG at 5 and 10 µs, schematic): every seed started, with `core_ok` at 11.8 to 12.4 µs. Seeds 3 and 4 have offsets of −1.00 and +0.23 mV and `core_ok` at 11.8 and 12.4 µs, VREF 0.987 and 1.013 V untrimmed.
   * - 24
     - A trim inside the bench's own run would be taken at the wrong temperature and hide the slope.
     - yes
     - The search is a separate ngspice process at 27 °C and 3.3 V, and `tc` prints one `trim_code`, used at every temperature.
     - `tc` (CI run) prints one code per run. `make tc_r2_plus3` (tt, 3.3 V, schematic core with R2 3 % longer, on the tree of 8ac6d0b) trimmed the copy to code 11 and 1.002 V at 27 °C, and `tc` read 84.6 ppm/°C: VREF rises 14.0 mV from −40 to 125 °C, a slope that the 27 °C trim does not hide. `make tc_mismatch` (tt, 3.3 V, seeds 1 to 5, each trimmed by its own search) read 5.9, 39.4, 31.8, 24.4 and 15.3 ppm/°C, so three of five parts miss 20 ppm/°C (`doc/results.md`; listed in `signoff/pending` as tc_mismatch).
   * - 25
     - The spread budget undercounted the npn.
     - yes
     - The npn is counted as measured. The arrays stay at 8 and 64 units: 16 and 128 would halve the current density, move V_BE by 18 mV and every threshold and unit zero by about 12 K, and double the drawn array; the spread limit is met without them.
     - Mismatch on one group at a time, analog part at tt, code 8, ten seeds each (`make spread_shares`, on the tree of 7d3a8cf, schematic; table in `doc/results.md`): npn 0.59 %, mirror 0.51 %, sinks 0.38 %, pair 0.34 %, resistors 0.30 %, loads 0.16 %, every other OTA device 0.01 %. The whole macro on 30 seeds: row spread (CI run), 1.49 %.
   * - 26
     - A `tc` sweep in 5 K steps costs more than all of CI.
     - yes
     - Nine temperatures: both ends and the middle of each segment (−40, −34, −21, −5, 45, 94, 108, 120, 125 °C); the model's 1 K sweep carries what lies between.
     - CPU seconds of `tc` in `doc/results.md` (CI run): 1,820 to 3,400 a run of nine points on the extracted core, a point at −40 °C about three times one at 125 °C. The model bench (row model, CI run on ec82b29) holds the fitted model within 0.43 mV of the whole macro at −40, −21, 27, 108 and 125 °C at every corner, and `make model_sweeps` takes it through 1 K steps (doc/model.md).
   * - 27
     - The wake-up counts cannot meet 30 µs, and the ramp case has no EN edge to time.
     - yes
     - The ramp case is judged by wake_settled alone; `wake` prints `core_ok` and READY times of each case.
     - `core_ok_first_us`, `core_ok_second_us`, `core_ok_ramp_us` and the READY times (CI run): `core_ok` 5.1 to 11.3 µs after EN, READY 40.5 to 55.5 µs; the stretch row wake_stretch stays missed and listed.

Review of the second landing and of the plan for the final core
---------------------------------------------------------------

The landed macro (ec82b29 and 175cb0c) was read as a design review, and the plan for the final core was checked against the built netlists by hand. Each finding below names its failing case, what was done, and the run that covers it. "Sign-off run" is `signoff run signoff/kapseg.toml -j 8` on the tree of 6eceace in the working copy (not a clean clone), whose benches that started after 19:55 took the retries of 3b34ddb; `doc/results.md` holds every figure of it.

.. list-table::
   :header-rows: 1
   :widths: 3 22 22 6 22 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - 28
     - VREF overshot far past 1.05 V in every wake-up.
     - `wake` on ec82b29: 1.81 V (tt) and 1.52 V (fast_hot) in the first wake-up, then a decay of about 25 µs.
     - serious
     - The kick puts two currents into the OTA's sink bias instead of eight, the floor under that bias is a tenth of a reference leg, and a power-on reset in the core holds its power-down state through a fast AVDD ramp (doc/failures/startup-replica-hold.md, attempts 24 to 34, after 23 attempts at a replica hold that were not kept). Rows wake_peak and startup_peak (own rows, 1.05 V) hold every case.
     - `wake` and `startup` print `vref_peak_v` for every case (sign-off run, extracted core): first / second wake-up / ramp 1.125 / 1.159 / 1.036 V at tt and 1.082 / 1.060 / 1.010 V at fast_hot; 1 µs / 100 µs ramps 1.058 / 1.053 V (tt, 1.8 V), 1.146 / 1.039 V (tt, 3.6 V), 1.042 / 1.005 V (fast_hot, 1.8 V) and 1.388 / 1.010 V (fast_hot, 3.6 V). The schematic core with its start-up and ladder does not overshoot (`core_start.sp`, `core_ramp.sp`), the whole macro on the extracted core does: rows wake_peak and startup_peak are not met and are listed with these figures. In the clean-clone CI run on 43f9352: 1.126 / 1.159 / 1.037 V at tt, 1.118 / 1.131 / 1.085 V at slow_cold and 1.081 / 1.058 / 1.008 V at fast_hot. `core_start.sp` at tt with the extracted core in place of the schematic one (run by hand) peaks at 1.033 / 1.147 V, and at 0.994 / 1.004 V with the extracted core less its parasitic capacitors: the layout's coupling capacitors make the peak, most of it the 37 among the OTA's nets (doc/failures/wake-peak-extracted-coupling.md). Rows wake_peak and startup_peak stay listed.
   * - 29
     - The OTA's systematic offset set the TC miss at slow_cold.
     - The first stage's outputs sat 0.45 V apart: −173 to −475 µV of offset at slow_cold, 3.6 V, 45 to 125 °C; tc 20.56 and 26.49 ppm/°C.
     - serious
     - The second stage's PMOS runs at the loads' current density (2.2/15 µm), so D and OTA sit within 52 mV of each other; the compensation returns to the output-side cascode's source, with an equal MIM from AVDD into the other side for supply ramps, and always-off twins balance the switches' leakage (doc/blocks/core.md).
     - `benches/blocks/ota_offset.sp` at tt, slow_cold and fast_hot, 1.8 and 3.6 V, −40, 45 and 125 °C (schematic, 18 runs): at most 26.8 µV, against 500 µV before. Row tc (sign-off run): 4.49 ppm/°C at slow_cold, 3.6 V (26.49 before), 14.90 and 18.51 at tt, 30.19 and 38.41 at fast_hot; with the droop gone the hot units over-correct (VREF rises toward 125 °C), so tc stays listed with its fourth attempt. The tilt was then traced to the PTAT trim landing away from the extracted core's zero-TC point (the drawn core reads about 6 mV lower at a code than the schematic); with the ladder's top resistor at 797.6 µm (doc/failures/tc-fast-hot-tilt.md) row tc in the clean-clone CI run on 43f9352 reads 9.22 / 4.44 ppm/°C at tt, 5.33 / 5.07 at slow_cold and 8.94 / 14.56 at fast_hot, met, and tc_typical_stretch 4.61 ppm/°C at tt, 3.3 V, met.
   * - 30
     - VREF drooped at high supply when hot.
     - `line` at fast_hot: 3.5 mV from 3.0 to 3.6 V, hidden by the row's whole-range figure.
     - serious
     - A supply sweep at ff, 125 °C with every branch current (`benches/blocks/core_supply.sp`) put it on the output-side cascode's avalanche current (0.91 nA against 0.15 nA on the diode side), which the first stage's matched outputs remove (doc/failures/line-fast-hot-droop.md). `line` prints `max_slope_pct_per_v`.
     - The same sweep: VREF moved +0.12 mV from 3.0 to 3.6 V, against −4.00 mV before (schematic). `line` (sign-off run): 0.060 %/V at tt and 0.214 %/V at fast_hot, with VREF moving +0.41 mV from 3.0 to 3.6 V at fast_hot; its largest slope, 0.641 %/V, now lies between 1.8 and 2.4 V (VREF 3.9 mV higher at 1.8 V), which was listed as line_low_supply_hot until the reading below showed it unsettled `line` now runs the top level with ctrl_settled (README); in the clean-clone CI run on 43f9352: 0.111 / 0.007 / 0.238 %/V at tt / slow_cold / fast_hot, read on VREF still recovering from each supply ramp (2.3 to 4.4 mV over the windows); with each supply held 90 µs and the span checked (run by hand, doc/failures/line-unsettled-steps.md): 0.030 %/V at tt and 0.117 %/V at fast_hot, VREF rising with AVDD, every span under 0.001 mV.
   * - 31
     - The spread's samples were not settled.
     - Every sample's VREF still fell 4.3 to 5.8 mV over its 25 to 30 µs window (clean-clone CI run on 175cb0c).
     - serious
     - Each sample runs until VREF has moved less than 0.08 mV over 5 µs, prints that span as `vref_span_mv`, and fails where it moved more than 0.1 mV. The share table of the whole macro is not made yet (listed in `signoff/pending`).
     - Row spread (sign-off run, 30 seeds at tt): 1.28 % (sample sigma; 1.26 % over the population), met, with every sample settled to 0.019 to 0.041 mV over its last 5 µs. The 1.67 % of the CI run on ec82b29 was read on unsettled samples and on the core before the OTA's and mirror's rework, so the two do not separate the settling's share from the rework's. Clean-clone CI run on 43f9352, samples from the top level with ctrl_settled (the same analog draws as the whole macro; samples 1 and 2 agreed with the whole macro to 1 µV on the tree before the ladder's change): 1.28 %, every sample settled to 0.019 to 0.042 mV over its last 5 µs.
   * - 33
     - CI ran 98 minutes against a landing limit of 120.
     - 40,503 CPU s on ec82b29, `tc` 46 % of it.
     - serious
     - See 41.
     - See 41.
   * - 34
     - `core_ok` chattered on a slow ramp.
     - Each fall resets the controller; `slow_ramp` judged VREF after the last rise.
     - moderate
     - Not repaired: attempt 23 of the start-up note rose once on the 10 ms ramp at every crossing but settled later and drew 0.5 to 2.2 µA after release, and was not kept. The check that held `core_ok` low at ff, 1.8 V, 125 °C with the mirror saturated was mended (XMPX at 0.5/8 µm, doc/blocks/startup.md).
     - `benches/blocks/slow_ramp.sp` on the tree of 8696581 with XMPX at 0.5/8 µm (schematic): `core_ok` rises last at AVDD 1.756 V (ff), 1.762 V (ss) and 1.757 V (tt), 12 to 23 µs after its first rise; error at READY 0.065, 0.029 and 0.045 %. Row slow_ramp_settled in the sign-off run is in doc/results.md; `core_ok`'s hysteresis is listed as core_ok_hysteresis.
   * - 35
     - The hold-off counts were sized while VREF decayed from its overshoot.
     - READY at 41 to 56 µs although `core_ok` rose at 5 to 11 µs.
     - moderate
     - Not resized: with the overshoot gone, VREF still takes 32 to 50 µs after PD's fall to reach 0.05 % of its final value (`core_start.sp`, doc/blocks/startup.md), so shorter counts would raise READY on an unsettled VREF. N_HOLD stays 20 and N_SETTLE 12.
     - `wake` (sign-off run): READY at 45.5 / 40.5 µs (tt) and 42.5 / 42.5 µs (fast_hot), with VREF's error at READY 0.004 / 0.011 % and 0.009 / 0.015 %; wake_stretch stays missed and listed. Clean-clone CI run on 43f9352: READY at 45.5 / 40.5 µs (tt), 57.5 / 57.5 µs (slow_cold) and 42.5 / 42.5 µs (fast_hot), VREF's error at READY at most 0.023 %.
   * - 37
     - The revised sizes together left no phase margin.
     - A slow second stage, 512 µm² mirror units and a pair twice as large: about 0° at slow_cold.
     - serious
     - The second stage keeps its pole split through the cascode compensation, the mirror gains accuracy by a lower gm/ID (4.2/30 µm) at today's area, and the pair keeps its size. One pole table at slow_cold closed before the core was drawn again (`scripts/ota_poles.py`).
     - Pole table at slow_cold (schematic): second stage 1,039 kHz, compensation zero 680 kHz, load mirror 94 kHz with its zero at 187 kHz, taps 408 and 328 kHz, unity gain 66 kHz, 61.1° (69.8° before). Row loop (sign-off run, extracted core): phase margin 64.5° (tt), 61.3° (slow_cold), 68.5° (fast_hot); gain margin 28.2, 24.2 and 32.8 dB, taken as the distance of the loop gain's highest peak after the unity crossing from 0 dB, since the phase never reaches −180° below 100 MHz.
   * - 38
     - The start-up's hold would leave the new second stage off.
     - A hold at about VT leaves the second stage 0.45 V short for microseconds while its sink runs VG past the operating point.
     - serious
     - Attempts 1 to 23 held OTA on replicas of the second stage (1x, 4x and 16x, released at the kick's end, at `core_ok`, or on replicas of the OTA's tail and load gate); none was kept, because the first stage was dead for 6 to 8 µs after PD's fall whatever held its output. The overshoot went with the smaller kick into the sink bias and the power-on reset (28).
     - `core_start.sp` at tt, slow_cold and fast_hot (schematic, doc/blocks/startup.md): peaks 0.99960 / 1.00013 V, 1.00146 / 1.00656 V and 0.99397 / 1.02489 V in the first and second start.
   * - 39
     - Shorter counts would raise READY during an AVDD ramp.
     - `core_ok` rises at AVDD 1.53 to 1.75 V on the 100 µs ramp; a 25 µs count raises READY near 2.2 V.
     - serious
     - The counts are not shortened (35), so READY on the ramp comes no earlier than before.
     - `wake`'s ramp case (sign-off run): VREF's error at READY 0.023 % at tt and 0.065 % at fast_hot (0.192 % at fast_hot on ec82b29). Clean-clone CI run on 43f9352: 0.030 % at tt, 0.024 % at slow_cold and 0.076 % at fast_hot.
   * - 41
     - The CI budget could not close.
     - Everything but `tc` already took 22,003 CPU s.
     - serious
     - Every ngspice run prints its solver counts, and each bench names its longest run. KLU solves every transient (Sparse ordered four times the fill-in at −40 °C); `tc` takes each temperature from a short run of the macro whose comparator word reaches the units through kit cells after a 30 µs hold-off, with one whole-macro point at 125 °C that must agree (own rows tc_macro_word and tc_macro_vref); transients stop once what they measure has settled; the loop's operating point comes from node voltages first (doc/failures/bench-cost.md).
     - Table of CPU seconds per bench and corner in doc/results.md (sign-off run, with other simulations beside it): 30,006 s in the bench commands that printed them, `tc` down from 18,474 to about 12,000 s, `spread` up from 2,300 to 5,971 s with samples run to settling; the budget of 18,000 s is not met and `ci_time` stays listed. `make tc_compare` (doc/results.md): the short runs within 0.051 mV of the former whole-macro points at tt, and within 0.018 mV at eight of nine at slow_cold, 1.8 V, where at −5 °C the whole macro keeps unit 2 on and reads 0.152 mV lower. Clean-clone CI run on 43f9352 (doc/results.md): 46,038 CPU s in the benches, the spec check 6,247 s of wall time; `tc` 13,443 s, `startup` 7,589 s (4,794 at slow_cold, on Sparse, since its decks held DVDD up from time zero; they now ramp it from 0 V before AVDD and run on KLU, 1,386 s there by hand, not yet in a CI run), `model` 7,352 s, `spread` 5,266 s. `spread` and `line` now run without the controller's XSPICE devices, under which ngspice lowers `trtol` from 7 to 1, and the decks whose supplies rise together ramp DVDD with AVDD, so that KLU solves them at slow_cold (`line` there 575 s, against about 35 minutes before). A looser charge tolerance and `xtrtol` were tried and not taken (doc/failures/bench-cost.md). ci_time stays listed.
   * - 42
     - The ramp twin reaches the output through the load mirror.
     - VREF 12.6 % low after a 100 µs AVDD ramp, READY high.
     - serious
     - Not mended: three cascode attempts broke the start-up.
     - Row wake_ramp_held (own row), listed; doc/failures/ramp-end-dip.md.
   * - 43
     - READY can rise while VREF climbs at 125 °C.
     - AVDD 1.8 V, ss: 4.94 % at READY.
     - serious
     - Not mended: smaller loads met it drawn, but took spread to 1.59 %.
     - `signoff sim ... wake --at vdd=1.8 --at temp=125`; listed as wake_hot_low_supply; doc/failures/wake-hot-low-supply.md.
   * - 44
     - The documents gave no supply order.
     - AVDD up before DVDD: the level shifters float and draw from AVDD.
     - moderate
     - The datasheet and interface note require DVDD first.
     - None: documents only.
