Kapseg spread: VREF at code 8, 27 C, AVDD 3.3 V, every unit off as at 27 C
* one mismatch sample per run; the run stops once VREF has held still over its last window (the
* settling loop of kapseg/bench.py), and VREF is averaged over that window.
* The top level is kapseg_settled (kapseg/bench.py): the controller's instance is ctrl_settled, whose
* units stay off while CLK is low, as the controller's do without a clock. Its kit cells come after the
* analog part in the netlist, so the analog part draws the same mismatch as in the macro. Without the
* controller's XSPICE devices ngspice keeps its truncation tolerance (trtol 7, which it lowers to 1
* for any deck that holds them): sample 1 at tt took 6,735 time points against 10,414.
.include benches/runs/ctrl_settled.spice
KAPSEG_SETTLED
Vavdd AVDD 0 PWL(0 0 0.5u 3.3)
* DVDD rises with AVDD: held at its level from time zero, KLU found no initial point (NaN) at tt
Vdvdd DVDD 0 PWL(0 0 0.5u {dvdd})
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
XDUT AVDD DVDD 0 EN CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF READY kapseg_settled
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
