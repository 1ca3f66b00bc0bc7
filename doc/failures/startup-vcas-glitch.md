# startup: the cascode bias jumped above AVDD and below ground at every kick edge

What failed: with the reworked OTA the core and start-up (`benches/blocks/core_start.sp` at tt, a copy saving the detector's nodes, schematic) kicked again and again: K rose, fell back within 1 µs, and VREF hovered near 0.5 V for 40 µs.

Cause: the cascode bias of Q3 and Q4 (VCAS) was fed by 12 nA from VG and lifted during the kick through a 0.3/300 µm PMOS gated by KGB. That device's 90 µm² of gate coupled every edge of KGB into VCAS, which swung from 4.0 V to −0.5 V. With VCAS low, Q4's cascode turned off, the Q1 copy that holds K up vanished, K fell and the kick fired again.

Fix: VCAS is one 1/40 µm NMOS diode fed by 80 nA from VG, and the kick feeds it a copy of its own reference (0.1 to 0.35 µA) through a short PMOS whose gate is taken to AVDD when the kick ends. VCAS then stayed between 0.8 and 1.2 V through the start, and K rose once.
