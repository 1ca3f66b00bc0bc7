* ladder: output resistor with six comparator taps and the correction resistor RC
.subckt ladder VREF T1 T2 T3 T4 T5 T6 VRC VSS
* rppd 0.5u wide, 514 ohm per um; taps put the thresholds at -28, -14, 4, 87, 102 and 115 C
* l0 (top, 797.6 um, 791.3 before) moves VREF 0.4 % up at a code, so the 27 C PTAT trim takes out 4 mV
* of PTAT and lands nearer the extracted core's zero-TC point: tc 9.2 / 4.4 ppm/C at tt against 14.9 / 18.5
XRL0 VREF T1 VSS rppd w=0.5u l={(l0_um)*1e-6}
XRL1 T1 T2 VSS rppd w=0.5u l={(l1_um)*1e-6}
XRL2 T2 T3 VSS rppd w=0.5u l={(l2_um)*1e-6}
XRL3 T3 T4 VSS rppd w=0.5u l={(l3_um)*1e-6}
XRL4 T4 T5 VSS rppd w=0.5u l={(l4_um)*1e-6}
XRL5 T5 T6 VSS rppd w=0.5u l={(l5_um)*1e-6}
XRL6 T6 VRC VSS rppd w=0.5u l={(l6_um)*1e-6}
* RC takes the correction current, 40 kOhm
XRC VRC VSS VSS rppd w=0.5u l=77.6u
* wire load
CWV VREF VSS 20f
.param l0_um=797.6 l1_um=26.2 l2_um=34.4 l3_um=160.9 l4_um=31.9 l5_um=24.9 l6_um=431.4
.ends ladder
