# ctrl: outputs unknown after a reset that is low from time zero

What failed: the reset test in Icarus counted 2,156 unknown output bits in six of its seven cases. With EN high and `core_ok` low from time zero, u and READY were X until the first clock edge, although the reset was asserted all along. With the clock stopped at first, EN rising at 3 µs and `core_ok` at 6 µs, the controller was never reset and its outputs stayed X for the whole run.

Where: `benches/logic/kapseg_ctrl_reset_tb.sv`, whose inputs are variables with initial values, so they hold their levels from time zero without any event.

Cause: the reset request was a continuous assignment, `assign reset_request_n = en & core_ok`. Icarus evaluated it at time zero before the reset synchroniser's `always_ff` had started to wait on `negedge reset_request_n`, so the fall from X to 0 passed unseen. The flops then waited for a clock edge that found the request low, or, when the request rose first, were never reset. Silicon has no such race, because its reset is a level. Any bench or co-simulation whose inputs start at their levels can meet it.

Fix: the request is computed by `always_comb`. The language runs an `always_comb` once at time zero after every `always` procedure has started, so the fall from X to 0 reaches flops that are already waiting. The controller keeps its ports and behaviour. Yosys (`read_slang`, `synth`) gives the same 39 flops, and `equiv_simple` and `equiv_induct` prove the new RTL equal to the old one. The main bench passes on both, and the ngspice `ctrl` block bench prints the same figures at tt with either (its `recover_us` measure fails with both).

Status: fixed. The reset test keeps every case, and gives 0 unknown output bits in 2,239 checks.
