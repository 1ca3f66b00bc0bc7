# bgr_core: transient stalled in the npn thermal node

What failed: `core_start` stopped with "timestep too small" on an npn13G2 instance while the core current was near zero.

Where: bench `core_start`, tt and slow_cold, npn instances with the model's self-heating on.

Cause: the self-heating network adds a thermal node per instance; at near-zero current and at −40 °C the solver could not converge on it (the kit's known behaviour). At the core's 0.2 µW per device its temperature rise is a few millikelvin.

Fix: `selft=0` on every npn, with the reason beside the devices. The rise it neglects is well under the resolution of the temperature rows.
