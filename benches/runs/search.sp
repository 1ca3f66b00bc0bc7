Kapseg trim search: whole macro at 27 C and AVDD 3.3 V, CLK held low, TRIM stepped 0 to 15
* The controller stays in reset without a clock, so every unit is off, as at 27 C in use.
* TRIM steps every 6 us from 24 us (VREF settles to 0.1 mV in 6 us at tt); kapseg/bench.py
* samples VREF 0.5 us before each step. Pins are driven through 1 kohm with 10 ns edges.
Vavdd AVDD 0 PWL(0 0 0.5u 3.3)
Vdvdd DVDD 0 {dvdd}
Ven ENS 0 PWL(0 0 1u 0 1.01u {dvdd})
Ren ENS EN 1k
Vclk CLKS 0 0
Rclk CLKS CLK 1k
Vt0 TS0 0 PULSE(0 {dvdd} 30u 10n 10n 5.99u 12u)
Vt1 TS1 0 PULSE(0 {dvdd} 36u 10n 10n 11.99u 24u)
Vt2 TS2 0 PULSE(0 {dvdd} 48u 10n 10n 23.99u 48u)
Vt3 TS3 0 PULSE(0 {dvdd} 72u 10n 10n 47.99u 96u)
Rt0 TS0 TRIM0 1k
Rt1 TS1 TRIM1 1k
Rt2 TS2 TRIM2 1k
Rt3 TS3 TRIM3 1k
XDUT AVDD DVDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF READY kapseg
CLOAD VREF 0 2p
.control
option temp=27
save v(VREF)
tran 0.2u 120u 0 0.5u
wrdata WRDATA_FILE v(VREF)
.endc
.end
