# bgr_core: gain margin 5.6 dB from the first-stage mirror pole

What failed: after the first-stage loads were widened for headroom at 125 °C (W 40 µm, L 8 µm), `loop_core` at tt gave 83° of phase margin but only 5.6 dB of gain margin, and slow_cold 8 dB once the loads were cut to 10/4 µm with the first nulling resistor.

Where: bench `loop_core`, tt and slow_cold.

Cause: the 640 µm² of load gate at about 0.2 µA per side put the first stage's mirror pole near 300 kHz, three times the unity-gain frequency. The 770 kΩ nulling resistor then put its zero near 95 kHz, which lifted the loop gain beyond the unity crossing and into that pole.

Fix: loads and MN2 at W 10 µm, L 4 µm (W/L 2.5, still in saturation at 125 °C, first-stage gate about 80 µm²), nulling resistor 410 kΩ (rppd, 800 µm). Margins at tt, slow_cold and fast_hot: 71.5°/16.6 dB, 74.2°/13.9 dB, 67.6°/18.9 dB (`loop_core`, schematic).
