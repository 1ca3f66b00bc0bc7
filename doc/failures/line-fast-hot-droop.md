# line: VREF droops between AVDD 3.0 and 3.6 V at fast_hot

What failed: `line` at fast_hot read 0.997239 V at 3.0 V and 0.993730 V at 3.6 V (CI run on ec82b29, extracted core), 0.58 %/V in that span.

Where: the core, start-up and ladder alone at ff and 125 °C, at 3.0, 3.2, 3.4 and 3.6 V (`scripts/core_supply.py`, which prints every branch and drain-to-bulk current of the core's MOS from `benches/blocks/core_supply.sp`, schematic). VREF fell 4.00 mV there, and the OTA's input offset moved from −187 to −466 µV; the core puts about 13.6 times that offset on VREF, which is the whole droop.

Cause: impact ionisation in the output-side cascode XMCB. OTA sat 0.48 V above D, so XMCB had that much more drain voltage than XMCA, and from 3.0 to 3.6 V its avalanche current to the substrate grew by 0.91 nA against 0.15 nA in XMCA. The fold's B side then needed 0.76 nA more from the pair. The mirror's drain-to-bulk currents (0.26 nA per branch) are equal on both branches and move VREF by under 0.1 mV.

Fix: D and OTA at the same voltage (the second stage's PMOS at the loads' density), so both cascodes carry the same avalanche current. The same sweep then read +0.12 mV from 3.0 to 3.6 V, with the offset at +4.8 to +13.7 µV.

Status: in `ip/bgr_core.spice`; the whole-macro `line` bench has not been run on it.
