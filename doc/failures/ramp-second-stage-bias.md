# bgr_core: VREF 0.9 % off while AVDD ramps, with the Miller capacitor between AVDD-referred nodes

What failed: after the OTA rework the 100 µs AVDD ramp case of `wake` (signoff sim, schematic) still missed wake_settled: 0.26 % at tt and 0.87 % at fast_hot, against 17 to 20 % before. READY rose while AVDD was still ramping, with VREF 0.9 % above its final value.

Where: the same error came from the core, start-up and ladder alone on a 1.8 to 3.3 V ramp of 33 mV/µs (`benches/blocks/core_start.sp` with a ramped supply, a copy saving the first stage's branch currents, fast_hot). The first stage sank 2.3 to 3.5 nA from its output node during the ramp, an input offset of 0.65 mV.

Causes, two, found one after the other:
- The nulling resistor sat between the Miller capacitor and the first-stage output. Its 0.1 pF to the substrate (rppd, 1000 µm) was charged from the first stage as the output followed AVDD.
- The second stage's sink was then biased from the start-up's reference leg, whose current follows AVDD 3.5 times from 1.8 to 3.6 V. The second stage's PMOS needed 65 mV more VSG at the top of the ramp than at the bottom, so the voltage across the Miller capacitor changed by 66 mV during the ramp, and the first stage supplied its current.

Fix: the nulling resistor is on the second stage's side and the MIM's top plate on the first-stage output, and the second stage's sink is a copy of the sinks' bias again, which follows the core current and not AVDD. On the same deck the first stage's offset during the ramp stayed within 0.05 mV of its static value, and VREF within 0.15 % of its final value. The floor that the start-up puts under the sinks' bias follows AVDD too, so `core_ok` switches it off.
