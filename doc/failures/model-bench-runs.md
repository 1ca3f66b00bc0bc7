# Model bench runs that failed on the way

The model bench (`kapseg/model.py`) failed in four ways before it held at every corner. Each run named is a `signoff sim ... model` run on the working tree.

| Failure | Cause | Fix |
|---|---|---|
| At −40 °C and tt, VREF moved 0.33 mV in the 2 µs before the first sample at 30 µs, and at slow_cold and 98 °C 0.13 mV before 55 µs | the first wake-up overshoots to about 1.24 V on the analog part alone and settles back over 30 to 50 µs, slowest at slow_cold and hot | every unit off until 70 µs before the first sample |
| A unit's step was still moving after 16 µs (−10 °C, unit 3) | a unit near its zero turns on slowly, because its remainder node charges on the small remainder | the group's units turn on together and off one by one, which takes a few microseconds |
| `model_core` at −32 °C and `model_line` at −40 °C, slow_cold, stopped with a timestep too small at 22 µs on an npn, whatever the largest step | a fixed point of that start-up in the kit's npn model | the run is made again with PD falling at 2.7 µs, then 3.4 µs |
| The supply fit did not settle at fast_hot (2.4 V), and its VREF at tt was 7 mV below the line bench's | a 0.6 V AVDD step in 5 µs left VREF ringing by 5 mV for over 20 µs; and the trim bits were B-sources whose braced expressions ngspice drove to −19.8 V | each supply gets its own start-up, and the trim bits are plain sources; VREF then matched the line bench at tt to the microvolt |

The planted ladder fault also needed a second cut: with the top resistor 4.6 % short the trim brought VREF back to 0.9951 V at code 15 (`signoff sim ... func --corner tt` on a patched copy), inside function_typical, so the patch now takes 6.3 % and VREF reads 0.9766 V.
