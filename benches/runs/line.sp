Kapseg line regulation: AVDD steps 1.8, 2.4, 3.0, 3.6 V once the units hold the word
* EN rises at 1 us at 1.8 V; each higher supply follows over a ramp and is held until VREF has
* recovered (AVDD_PWL and TSTOP from kapseg/bench.py).
* Steps of 1 us drove 1.4 uA through the Miller capacitor and stalled the run at slow_cold.
* kapseg/bench.py averages VREF over the last 5 us of each step and prints its span there.
* The top level is kapseg_settled (kapseg/bench.py), whose controller is ctrl_settled: CLK rises once,
* at the release that kapseg/bench.py gives, after which the units follow the comparators' word as the
* controller's do once settled. With the controller's XSPICE devices ngspice set trtol to 1, and the
* run at slow_cold took 35 minutes on Sparse before a time reversal in d_cosim made it start again.
.include benches/runs/ctrl_settled.spice
KAPSEG_SETTLED
Vavdd AVDD 0 PWL(AVDD_PWL)
* DVDD rises with AVDD: held at its level from time zero, KLU found no initial point (NaN) at tt
Vdvdd DVDD 0 PWL(0 0 0.5u {dvdd})
Ven ENS 0 PWL(0 0 1u 0 1.01u {dvdd})
Ren ENS EN 1k
Vclk CLKS 0 PWL(0 0 TC_RELEASE 0 TC_RELEASE_END {dvdd})
Rclk CLKS CLK 1k
Vt0 TS0 0 {dvdd*(code-2*floor(code/2))}
Vt1 TS1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vt2 TS2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vt3 TS3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
Rt0 TS0 TRIM0 1k
Rt1 TS1 TRIM1 1k
Rt2 TS2 TRIM2 1k
Rt3 TS3 TRIM3 1k
XDUT AVDD DVDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF READY kapseg_settled
CLOAD VREF 0 2p
CREADY READY 0 20f
.control
save v(VREF) v(READY) v(AVDD)
tran 0.2u TSTOP 0 0.5u
wrdata WRDATA_FILE v(VREF) v(READY) v(AVDD)
rusage all
.endc
.end
