# bgr_core: VREF latched at 3 V with the cascodes on the sinks' gate

What failed: with the folded cascodes' gates on the sinks' own bias (VBN), the core and start-up at fast_hot (`benches/blocks/core_start.sp`, schematic) ran to VREF of 3.06 V and stayed there, with VG at 2.1 V, node B 0.57 V above node A and the first-stage output at AVDD, which kept the second stage's PMOS off.

Cause: a fold node then sits at VGS(sink) − VGS(cascode). The sinks are in strong inversion and the cascodes in weak inversion, so the difference grows with the square root of the current: 0.58 V at nominal current at fast_hot, but 0.87 V at three times nominal, above the pair's gate (0.42 V) plus its threshold. With the pair in triode the first stage lost its gain and its sign, and the second stage's sink pulled VG further down. This is the second operating point that the loop bench must not find.

Attempts: wider cascodes (10/4 µm) lowered the fold nodes by 0.1 V, enough at nominal current but not at twice nominal. Narrower cascodes raised them and put the sinks in triode at slow_cold.

Fix: the cascodes' gates sit on the pair's common source (TL). Each side of the pair then has VGS of a cascode, 0.4 to 0.7 V, across it at any current, so it cannot leave saturation. A DC sweep of the pinned mirror gate from 0 V to AVDD (`vgsweep`, a copy of `benches/blocks/loop_core.sp`, tt, slow_cold and fast_hot) then showed the first-stage output low for every VG below the operating point and high above it, with one crossing. The sinks run in light triode at fast_hot (fold node 0.31 V against a VDSAT of 0.43 V), which costs gain there but not the sign: DC loop gain 77 dB at fast_hot and 80 dB at tt (`loop_core.sp`).
