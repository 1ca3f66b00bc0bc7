Kapseg VREF at one temperature: a wake-up, VREF averaged after READY
* kapseg/bench.py sets .temp and the code from the 27 C search, and runs this once per temperature.
* EN rises at 1 us. The run stops once VREF has held still over its last window after READY (the
* settling loop of kapseg/bench.py), and VREF is averaged over that window.
Vavdd AVDD 0 PWL(0 0 0.5u {vdd})
* DVDD rises with AVDD: with DVDD already up at 0 s, the operating point at 0 s went to NaN at
* fast_hot, 1.8 V and -21 C (schematic and extracted core alike), and with every source at 0 V it is zero
Vdvdd DVDD 0 PWL(0 0 0.5u {dvdd})
Ven ENS 0 PWL(0 0 1u 0 1.01u {dvdd})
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
save v(VREF) v(READY) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6)
SETTLE_TRAN
wrdata WRDATA_FILE v(VREF) v(READY) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6)
rusage all
.endc
.end
