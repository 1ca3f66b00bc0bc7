# bgr_core: the folded first stage stayed dead while its sink bias charged

What failed: in the first start of the reworked OTA (`benches/blocks/core_start.sp` through `scripts/blockrun.py` at tt, a copy saving the OTA's inner nodes, schematic), VREF rose to 2.2 V, fell to 0.9 V and rang for 40 µs. The fold nodes sat at the tail voltage, with the pair in triode and both cascodes off, for 10 µs after the kick.

Cause: the sinks' gate node (VBN) carries the gates of two 6/150 µm sinks, the second stage's sink and the bias diode, about 10 pF, and a tail's worth of current (0.31 µA) charged it at 0.03 V/µs. The tail itself was a copy of VG and came up at once, so for microseconds the pair pushed more current into each fold node than the sinks could take. A fold node then rises to the tail, the cascode turns off and the stage has no output.

Attempts, each on the same deck at tt, slow_cold and fast_hot:

| Attempt | What it did | Result |
|---|---|---|
| 1 | four tails' worth of VG copy into VBN while the kick runs | VBN still at 0.2 V when the kick ended, no change |
| 2 | tail taken from VBN through a PMOS mirror (TB), so the tail can never run ahead of the sinks | the stage came up with VBN, VREF settled by 25 µs at tt, but took 25 µs at slow_cold |
| 3 | as 2, with the sinks at 3.6/90 µm and the bias diode, tail copy and second-stage sink small (their matching does not matter) | VBN node 1.6 pF, settled by 20 to 30 µs at every corner |

Fix: attempt 3 is in `ip/bgr_core.spice`. The sinks' share of the OTA's offset with mismatch on the sinks alone went from 0.16 mV (by hand, 6/150 µm) to 0.25 mV (10 seeds, analog part at tt, code 8). The start-up also feeds VBN while the kick runs and puts a floor of 30 to 105 nA under it until `core_ok`, because after the kick the loop otherwise crawled for 20 µs at fast_hot with VREF at 0.6 V.
