# startup: VREF overshot to 2.3 V after the kick

What failed: with the kick sinking a copy of the reference leg from VG until K rose, and OTA held at AVDD meanwhile, VREF overshot to 1.6 V (tt), 1.7 V (slow_cold) and 2.3 V (fast_hot) and took 25 to 30 µs to settle to 0.1 % (`benches/blocks/core_start.sp`, schematic).

Causes, each read from the waveforms of VG, OTA, VBN and the taps:
- The kick's current follows AVDD (1 µA at 1.8 V, 3.5 µA at 3.6 V). At 3.3 V it moves VG at 1 V/µs, and the detector sees the core only through node A, about 0.5 µs late, so VG ran 0.25 V past its operating point.
- Held at AVDD, OTA had to come down by 0.6 V through the Miller capacitor. The weak-inversion pair slews it at about 0.1 V/µs, so the second stage's PMOS stayed off for 4 µs.
- The second stage's sink, a copy of VBN, grew with the core current and pulled VG down harder while the first stage slewed.

Attempts, each on the same deck at the three corners:

| Attempt | What it did | Result |
|---|---|---|
| 1 | OTA held by a PMOS diode at a tenth of the second stage's current instead of AVDD | the second stage fought the kick, K hovered mid-rail and the core relaxed at every corner |
| 2 | OTA pulled up weakly and clamped to VG plus a PMOS VSG during the kick | relaxation again; the cascode bias glitch (`startup-vcas-glitch.md`) was found here |
| 3 | second-stage sink from the reference leg, so it no longer grows with the core current | overshoot 2.2 V at tt, 3.1 V at fast_hot: the first stage's slew, not the sink, set it |
| 4 | the kick fades: twenty times the amount by which a reference current exceeds a copy of half a mirror unit, plus a constant three reference legs; OTA held by a wide PMOS diode a little above the second stage's threshold; from the kick's end until `core_ok`, a PMOS diode keeps OTA within a threshold of VG | peak 1.13 to 1.27 V at tt and fast_hot, settled to 0.2 % by 25 µs; slow_cold settles by 35 µs |

Attempt 3 was also reverted for a second reason: the sink from the reference leg made the second stage's current, and so the VSG of its PMOS, follow AVDD. While AVDD ramped, the Miller capacitor then carried that change into the first stage, and VREF was 0.9 % off during a 100 µs ramp at fast_hot (`wake`, signoff sim, schematic).

Status: attempt 4 is in `ip/startup.spice`. The peaks that `wake` prints at every corner are in `doc/results.md`. Below 1.05 V was not reached: the reference leg's current still follows AVDD 3.5 times, and the fade point moves with it.
