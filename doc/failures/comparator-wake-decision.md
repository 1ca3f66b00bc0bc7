# comparator: wrong OUT pulse after wake-up

What failed: with INP 5 mV below INN, OUT went high (to AVDD) for several µs after PD fell, although the correct decision is low. With INP 5 mV above INN at fast_hot_lv, OUT rose 0.15 µs after PD fell, before the pair had decided.

Where: bench `comparator`, wake-up section, crossings tt, fast_hot and fast_hot_lv. The output stage was one copy of the Y diode, 2.5 times its current, against a 15 nA pull-up mirrored from VG, with a dummy gate on X.

Cause: after PD falls both X and Y rise together, and during that balanced phase each diode carries about a quarter of the tail. The Y copy then outweighed the fixed pull-up and took Z low whatever the input. The early edge at fast_hot_lv came from charge that the pull-up's switch and its long PMOS drew from Z as PD and VG fell, which at 1.8 V took Z through the inverter threshold. Before the dummy was added, the copy on Y alone gave Y more capacitance than X, so X rose first and won for several µs, and the +5 mV wake-up took 13 µs at tt. A fixed pull-up at 3/8 of the tail avoids the pulse, but then Z waits until the losing node has collapsed, which took about 15 µs at tt.

Fix: the output stage now compares two equal copies, the Y copy against the X copy mirrored 1.2 times, so Z stays high while X and Y are balanced and falls as soon as Y has won. The copies give X and Y the same capacitance, and no VG-biased device is left on Z. With −5 mV OUT stays below 3 µV at every crossing, and the +5 mV wake time is 5.6 to 7.8 µs.
