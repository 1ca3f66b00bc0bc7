# kapseg_ctrl: READY 6 cycles after the units were set came too early at fast_hot

What failed: `wake` at fast_hot (signoff sim, schematic) gave READY at 34.5 µs with VREF 0.66 % from its value 100 µs later, against 0.2 % for wake_settled. At tt the same case gave 0.023 %.

Where: bench `wake`, fast_hot (ff, 3.6 V, 125 °C).

Cause: at 125 °C the controller enables the hot units at about 29 µs. VREF first rose by 7 mV, fell to 0.9916 V at 35 µs and came back to 0.9985 V only near 40 µs, because the units' copies charge their own gate and sum nodes at tens of nanoamperes. READY followed the enables by N_SETTLE = 6 cycles, in the middle of that transient. At 27 °C no unit is enabled, so tt could not show it.

Fix: N_SETTLE raised to 12. At slow_cold, where the core takes about 19 µs to start, READY then came at 61.5 µs with N_SETTLE at 14 and N_HOLD at 24, so N_HOLD went down to 20. READY now comes 36 cycles after `core_ok`.
