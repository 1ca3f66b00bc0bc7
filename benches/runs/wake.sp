Kapseg wake-ups from EN with AVDD and DVDD up, 2 pF on VREF: a first one, and a second after 20 us of power-down
* EN rises at 1 us, falls at 130 us once VREF has settled, and rises again at 150 us. VREF's error
* when READY rises is taken against its mean just before EN falls (first) or its value 100 us
* later (second). The branch mirror's gate drive, AVDD - VG, gives the time to 90 % of its final value
* (a node voltage, which the extracted core keeps under its schematic name, where device names change).
Vavdd AVDD 0 PWL(0 0 0.5u {vdd})
* DVDD rises with AVDD: held at its level from time zero, KLU found no initial point with the controller at -40 C
Vdvdd DVDD 0 PWL(0 0 0.5u {dvdd})
Ven ENS 0 PWL(0 0 1u 0 1.01u {dvdd} 130u {dvdd} 130.01u 0 150u 0 150.01u {dvdd})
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
save v(VREF) v(READY) v(xdut.core_ok) v(AVDD) v(xdut.vg)
tran 0.2u 360u 0 0.5u
wrdata WRDATA_FILE v(VREF) v(READY) v(xdut.core_ok) v(AVDD)-v(xdut.vg)
rusage all
.endc
.end
