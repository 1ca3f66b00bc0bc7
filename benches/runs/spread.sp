Kapseg spread: VREF at code 8, 27 C, AVDD 3.3 V, CLK held so that every unit is off as at 27 C
* one mismatch sample per run; the run stops once VREF has held still over its last window (the
* settling loop of kapseg/bench.py), and VREF is averaged over that window
Vavdd AVDD 0 PWL(0 0 0.5u 3.3)
Vdvdd DVDD 0 {dvdd}
Ven ENS 0 PWL(0 0 1u 0 1.01u {dvdd})
Ren ENS EN 1k
Vclk CLKS 0 0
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
option temp=27
save v(VREF)
SETTLE_TRAN
wrdata WRDATA_FILE v(VREF)
rusage all
.endc
.end
