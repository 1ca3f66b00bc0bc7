Kapseg wake-up on an AVDD ramp with EN already high and DVDD up, 2 pF on VREF
* AVDD ramps from 0 at 1 us to the corner's supply in .param tramp; EN and CLK run from the start.
* TSTOP, set by kapseg/bench.py, ends the run 100 us after the ramp's end, and the 100 us ramp's run also
* 100 us after READY's rise, where the wake-up rows take VREF's final value.
Vavdd AVDD 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
* DVDD rises over 0.5 us from time zero, before AVDD: held at its level from time zero, KLU found no initial
* point with the controller at -40 C, and the run took Sparse (4,794 CPU s for startup at slow_cold)
Vdvdd DVDD 0 PWL(0 0 0.5u {dvdd})
Ven ENS 0 {dvdd}
Ren ENS EN 1k
Vclk CLKS 0 PULSE(0 {dvdd} 0.5u 10n 10n 490n 1u)
Rclk CLKS CLK 1k
Vt0 TS0 0 {dvdd*(code-2*floor(code/2))}
Vt1 TS1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vt2 TS2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vt3 TS3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
Rt0 TS0 TRIM0 1k
Rt1 TS1 TRIM1 1k
Rt2 TS2 TRIM2 1k
Rt3 TS3 TRIM3 1k
XDUT AVDD DVDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF READY kapseg
CLOAD VREF 0 2p
CREADY READY 0 20f
.control
save v(VREF) v(READY) v(xdut.core_ok)
tran 0.2u TSTOP 0 0.5u
wrdata WRDATA_FILE v(VREF) v(READY) v(xdut.core_ok)
rusage all
.endc
.end
