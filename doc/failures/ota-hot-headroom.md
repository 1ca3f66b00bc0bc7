# bgr_core: first stage out of saturation at ff, 125 °C

What failed: the core's DC loop gain at fast_hot was 15 dB, against 54 dB at tt, and VREF moved with the supply.

Where: bench `loop_core`, fast_hot, with the first-stage loads at W/L 0.2.

Cause: at 125 °C the PMOS pair's V_SG is small, so the tail node sits low, while a narrow NMOS load needs a large V_GS: the pair was left with under 0.1 V from drain to source and lost its gain.

Fix: loads and the matching MN2 at W/L 2.5 (10/4 µm), which lowers their V_GS by about 0.1 V. DC loop gain at fast_hot is now 48 dB (`loop_core`, schematic).
