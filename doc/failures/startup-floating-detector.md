# startup: detector output floating at 1.8 V, ss, −40 °C

What failed: at slow_cold `core_start` raised core_ok at 6 µs while the core stayed at zero current.

Where: bench `core_start`, slow_cold, with the detector's pull-down fed from a leg of two PMOS and one NMOS diode in series.

Cause: three thresholds of about 0.9 V, 0.9 V and 0.8 V at ss and −40 °C exceed 1.8 V, so the leg carried no current and K had no pull-down. Coupling from the cascode bias lifted K and the kick never fired.

Fix: the leg is an 8 MΩ rhigh resistor into one NMOS diode, 0.1 µA at 1.8 V and 0.35 µA at 3.6 V; K's pull-down is a quarter of it. At zero core current K is now held low at every crossing.
