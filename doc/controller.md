# Controller

`kapseg_ctrl` (`rtl/kapseg_ctrl.sv`) sequences the wake-up on DVDD at 1 MHz. EN low (power-down) or `core_ok` low resets it at once, and the release passes two flops on CLK. Every unit then stays off for N_HOLD = 20 cycles. After that we sample the comparator word through a two-flop synchroniser and accept it when it is a thermometer code on two samples in a row. The unit enables are set from the accepted word, and READY rises N_SETTLE = 12 cycles later. With READY high the controller keeps tracking, and a new word replaces the accepted one only after four equal valid samples, so a glitch or a bubble at a threshold changes nothing. The block note `doc/blocks/ctrl.md` covers its hookup in ngspice.

Counted in rising clock edges from the release (the first edge after EN and `core_ok` are both high), the units are set at edge 24 and READY rises at edge 36 (2 + 20 + 2 + 12) when the word is valid from the start. While tracking, u takes a new word at the sixth edge after the word changes: two for the synchroniser and four samples.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz |
| en | in | low is power-down and resets the controller |
| core_ok | in | from the start-up detector through a non-inverting level shifter; low resets the controller |
| c[5:0] | in | comparator word, c[k] is C(k+1), high while the die is colder than threshold k+1 |
| u[5:0] | out | unit enables, u[k] is U(k+1): U1..U3 = C1..C3, U4..U6 = not C4..C6 |
| ready | out | high once the units have settled |

The thresholds lie near −28, −14, 4, 87, 102 and 115 °C for C1..C6, each with 2 to 4 K of hysteresis. Written C6 first, the word is 111111 at −40 °C, 111000 at 27 °C and 000000 at 125 °C. A thermometer code has its ones at the top (000000, 100000, 110000, ... 111111).

## States

| State | What happens | Next |
|---|---|---|
| reset | u and READY low, synchroniser and counters cleared, asynchronously while EN or `core_ok` is low | HOLD from the third edge with both high |
| HOLD | units off, timer counts | ACQUIRE after 20 cycles |
| ACQUIRE | word sampled every cycle, units off | SETTLE on the second equal thermometer sample, with u set from it |
| SETTLE | timer counts, tracking as in TRACK | TRACK after 12 cycles, READY rises |
| TRACK | READY high, u replaced after four equal thermometer samples | reset only |

A reset needs EN or `core_ok` low at some point, which the start-up detector gives at every power-up. The reset request is computed in an `always_comb`, so a simulator also resets the flops when the request is low from time zero (failure note `ctrl-reset-time-zero.md`).

## Stuck comparators

The controller rejects only words that are not thermometer codes. A stuck comparator that still gives a thermometer code is accepted, and READY rises with one unit wrong (design review, finding 12). The bench holds every stuck case to this behaviour. The table gives the word that the controller sees and what it does.

| Stuck bit | −40 °C (111111) | 27 °C (111000) | 125 °C (000000) |
|---|---|---|---|
| C1 = 0 | 111110, READY with U1 missing | true word | true word |
| C1 = 1 | true word | 111001, rejected | 000001, rejected |
| C2 = 0 | 111101, rejected | true word | true word |
| C2 = 1 | true word | 111010, rejected | 000010, rejected |
| C3 = 0 | 111011, rejected | true word | true word |
| C3 = 1 | true word | 111100, READY with U3 on | 000100, rejected |
| C4 = 0 | 110111, rejected | 110000, READY with U4 on | true word |
| C4 = 1 | true word | true word | 001000, rejected |
| C5 = 0 | 101111, rejected | 101000, rejected | true word |
| C5 = 1 | true word | true word | 010000, rejected |
| C6 = 0 | 011111, rejected | 011000, rejected | true word |
| C6 = 1 | true word | true word | 100000, READY with U6 missing |

Of the 36 cases, 18 leave the word unchanged, 14 keep READY low and the units off, and 4 raise READY with one unit wrong: C1 stuck at 0 when cold, C6 stuck at 1 when hot, and C3 stuck at 1 or C4 stuck at 0 at 27 °C, which give the word of the next segment.

## Testbench

`benches/logic/kapseg_ctrl_tb.sv` runs the controller in Icarus (`iverilog -g2012`) at 1 MHz beside a behavioural model of the six comparators: a die temperature, the thresholds above and a static hysteresis band for each (3, 2, 4, 2.5, 3.5 and 2 K). A reference model, stepped on the same clock edges, gives the u and READY that the rules above require, and the outputs are compared with it in the middle of every clock cycle. Every u must also be the enables of some thermometer code. Each case adds its own checks, listed below. The bench prints a line for each case and each failure, and ends with `failures = N`. A watchdog in simulated time stops it with `$fatal` and no count.

| Cases | Count | What is checked |
|---|---|---|
| READY time | 8 | release by EN and by `core_ok`, each 10, 300, 700 and 990 ns after an edge. Units exactly at edge 24, READY exactly at edge 36 |
| temperature ramps | 2 | −40 to 125 °C and back at 0.1 K/µs with a 0.8 K ripple of 7 µs period. Each comparator switches once, at its threshold plus or minus half its band. u takes the seven thermometer words in order, each at the sixth edge after the word changes, and READY stays high |
| single-bit bubbles | 84 | every one-bit change of the −40, 27 and 125 °C words that is not a thermometer code, held 1, 2, 3, 4, 5 and 20 cycles. u and READY unchanged |
| wide bubbles | 24 | 000111 (an inverted 27 °C word), 010101, 101010 and 110111 at 27 °C, held as above. u and READY unchanged |
| glitches | 18 | a one-cycle pulse on each bit at each of the three words. u and READY unchanged |
| valid neighbour words | 16 | a one-bit change that gives a thermometer code, held 1, 2 and 3 cycles (u unchanged) and 4 cycles (u takes it, then returns) |
| bubbles at wake-up | 2 | a bubble until edge 30 and then the 27 °C word, with READY 16 edges after the word turned valid. A valid word and a bubble alternating every cycle, with READY low and units off for 200 cycles |
| stuck bits | 36 | each bit stuck at 0 and at 1 at −40, 27 and 125 °C, one wake-up each. A thermometer word gives units at edge 24 and READY at edge 36 with u = enables(stuck word). Any other word keeps READY low and the units off for 200 cycles |
| `core_ok` low with READY high | 4 | 10 µs at each of the three words, and 150 ns at −40 °C. READY and u fall in the time step of `core_ok`'s fall, and the next wake-up is a full one (units at edge 24, READY at edge 36) |
| EN low in every state | 12 | HOLD, ACQUIRE, SETTLE and TRACK, low for 1 ns, 400 ns (between two edges) and 2.5 µs. Outputs low within 1 ps, those that were high in EN's own time step, and the next wake-up a full one |

## Reset test

`benches/logic/kapseg_ctrl_reset_tb.sv` runs seven controllers side by side from time zero, one for each case. Their inputs are variables with initial values, so they hold their levels from time zero as a bench driven by the analog part would. From the moment reset is applied, each case counts the output bits (u and READY) that are X or Z, 1 ps after time zero, after every edge of its clock and after every input change. The test ends with `unknown_outputs = N`.

| Case | Reset applied |
|---|---|
| EN high from time zero, `core_ok` low until 5.3 µs, 27 °C word | at time zero |
| EN low at time zero, high at 100 ns, low at 200 ns, high at 300 ns, before the first edge at 500 ns | at time zero |
| EN and `core_ok` high at time zero, EN low from 150 to 250 ns | at 150 ns |
| no clock until 10.2 µs, EN rising at 3 µs and `core_ok` at 6 µs | at time zero |
| word X until 2 µs after `core_ok` rises at 4.3 µs | at time zero |
| `core_ok` rising, EN falling and rising, and both falling and rising together, each in the time step of a rising clock edge | at time zero |
| EN and `core_ok` dropped in HOLD, ACQUIRE (with a bubble word), SETTLE and TRACK, for 1 ns to 2.5 µs | at time zero |

Before the reset request was moved into an `always_comb`, six of these cases showed X: until the first clock edge, or for the whole run in the case without a clock (2,156 unknown bits in all).

## Results

`python3 -m kapseg.logic` compiles both benches with the RTL, runs them in `vvp` and prints their counts. It fails when a tool is missing, a bench stops or prints a line that it cannot read, or a count is missing or printed twice. The figures below are from `signoff sim signoff/kapseg.toml logic --corner tt` (RTL in Icarus 13.0). The bench has no corners, because RTL simulation has no process, supply or temperature.

| Figure | Value | Row |
|---|---|---|
| failures | 0 in 206 cases | logic_bench, at most 0 |
| unknown_outputs | 0 in 2,239 checks over 7 cases | logic_reset, at most 0 |

The planted fault `tests/faults/thermometer_bubble.patch` drops the check of C1 against C2, so a word with C1 high and C2 low passes as a thermometer code. With it applied to a copy of the project, the bench printed `failures = 36`: the bubbles 111101, 111001 and 000001 held for four cycles or more changed u, and C2 stuck at 0 at −40 °C and C1 stuck at 1 at 27 and 125 °C raised units. This was taken from signoff's fault check, run on a configuration that held only this bench and this fault.
