Kapseg VREF against AVDD at low frequency, from the start-up transient's node voltages
* ramp_ac.sp with its operating point started from every node voltage at the end of the loop_start
* transient, given as .nodeset lines (as loop.sp), where ramp_ac.sp's pin carries more current than the
* loop bench allows; kapseg/bench.py checks that VG and VREF agree with the transient's.
* Every source that sits at AVDD in use (PDB, the high trim bits, the units' disabled gates, core_ok)
* is tied to AVDD, so that the AC source moves them all.
* Im(VREF/AVDD) / (2 pi f) at low frequency is the ramp term: on a ramp of r V/s, VREF stands that many
* seconds times r away from its static value. The same term of TAPB - VBT is the OTA's share.
Vavdd AVDD 0 DC {vdd} AC 1
Vpd PD 0 0
Vpdb PDB AVDD 0
Et0 TRIM_H0 0 AVDD 0 {code-2*floor(code/2)}
Et1 TRIM_H1 0 AVDD 0 {floor(code/2)-2*floor(code/4)}
Et2 TRIM_H2 0 AVDD 0 {floor(code/4)-2*floor(code/8)}
Et3 TRIM_H3 0 AVDD 0 {floor(code/8)-2*floor(code/16)}
Vuoff U 0 0
Vuboff UB AVDD 0
XAN VREF VG VG PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1 C2 C3 C4 C5 C6 U U U U U U
+ UB UB UB UB UB UB CORE_OK AVDD 0 kapseg_analog
CLOAD VREF 0 2p
Vok OKS AVDD 0
Rok OKS CORE_OK 1k
NODESETS
.options gmin=1e-15 itl1=1000 itl6=1000
.control
op
let vg_op = v(VG)
let vref_op = v(VREF)
print vg_op vref_op
ac dec 10 100 1meg
let off = v(xan.xcore.tapb) - v(xan.vbt)
wrdata WRDATA_FILE real(v(VREF)) imag(v(VREF)) real(off) imag(off)
rusage all
.endc
.end
