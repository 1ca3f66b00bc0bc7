# comparator: input pair out of saturation at 0.37 V, ff, 125 °C

What failed: with INN at 0.37 V the hysteresis fell to 0.45 mV at fast_hot and 0.37 mV at fast_hot_lv, and the trip midpoint moved to −1.3 mV. At 0.46 and 0.55 V the same circuit gave 3.6 to 3.8 mV and −0.2 mV.

Where: bench `comparator`, crossings fast_hot and fast_hot_lv, first sizing (pair 8/5 µm, load 0.5/41 µm).

Cause: at 125 °C and ff the pair's V_SG at 25 nA is only about 0.4 V, so the tail sat at 0.77 V, while the load diode held the winning drain at 0.70 V. With 0.07 V across it the winning input device was at the edge of its linear region and lost part of its current, which moves both trips towards each other.

Fix: pair W/L lowered to 0.4 (4/10 µm, same 40 µm² of gate), which raises V_SG by about 0.08 V. The winning drain now has 0.15 V at 0.37 V, fast_hot_lv, and the hysteresis there is 3.07 mV with the midpoint at 0.00 mV. The lower gm/ID of the pair (16.8 at tt instead of 21.8) is taken back by the cross/diode ratio. Headroom at the other end stays at 0.43 V between the tail and AVDD at 1.8 V, ss, −40 °C and INN 0.55 V.
