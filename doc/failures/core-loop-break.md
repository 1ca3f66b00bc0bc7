# bgr_core: the core loop measured stable while it was not

What failed: the whole core rang and never settled in `core_start` at tt, although the first loop bench had shown ample phase margin.

Where: bench `loop_core` (first version) and `core_start`, tt, first sizing (Miller capacitor from the mirror gate to the first-stage output).

Cause: the first loop bench broke the loop at the mirror gate but left the Miller capacitor bridging the break, so the injected signal had a second path round the loop and the measured margins were of a different circuit. Broken between the second-stage output (VGA) and the mirror gate (VG), with the capacitor on the VGA side, the same sizing gave −4° of phase margin.

Fix: `bgr_core` brings VGA out as a pin; the top ties it to VG and `loop_core` breaks there with the double injection of Middlebrook. A nulling resistor in series with the Miller capacitor, then a smaller first-stage load (below), gave 71 to 74° and 14 to 17 dB at tt, slow_cold and fast_hot (`scripts/blockrun.py benches/blocks/loop_core.sp CROSSING`, schematic).
