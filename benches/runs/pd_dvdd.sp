Kapseg AVDD current without DVDD: a wake-up, then DVDD falls with EN still asserted
* DVDD (and with it EN, TRIM and CLK, which come from its domain) falls to 0 V over 1 us at 70 us.
* The AVDD current is averaged from 100 to 120 us, after the core's nodes have discharged.
Vavdd AVDD 0 PWL(0 0 0.5u {vdd})
Vdvdd DVDD 0 PWL(0 0 0.5u {dvdd} 70u {dvdd} 71u 0)
Ven ENS 0 PWL(0 0 1u 0 1.01u {dvdd} 70u {dvdd} 71u 0)
Ren ENS EN 1k
Vclk CLKS 0 PULSE(0 {dvdd} 0.5u 10n 10n 490n 1u 69)
Rclk CLKS CLK 1k
Vt0 TS0 0 {dvdd*(code-2*floor(code/2))}
Vt1 TS1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vt2 TS2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vt3 TS3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
* the trim levels fall with DVDD through the same 1 us ramp
Btrim TSCALE 0 V=v(DVDD)/{dvdd}
Et0 TE0 0 VOL='v(TS0)*v(TSCALE)'
Rt0 TE0 TRIM0 1k
Et1 TE1 0 VOL='v(TS1)*v(TSCALE)'
Rt1 TE1 TRIM1 1k
Et2 TE2 0 VOL='v(TS2)*v(TSCALE)'
Rt2 TE2 TRIM2 1k
Et3 TE3 0 VOL='v(TS3)*v(TSCALE)'
Rt3 TE3 TRIM3 1k
XDUT AVDD DVDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF READY kapseg
CLOAD VREF 0 2p
CREADY READY 0 20f
.control
save v(READY) i(Vavdd)
tran 0.2u 120u 0 0.5u
wrdata WRDATA_FILE v(READY) i(Vavdd)
rusage all
.endc
.end
