Kapseg VREF against AVDD at low frequency: the term of VREF that follows dAVDD/dt
* kapseg/bench.py runs this outside CI (make ramp_ac). The analog part at its closed loop's operating
* point, with VG pinned at DC through a 1 TH inductor to the loop_start transient's VG (as loop_pin.sp),
* which leaves the loop closed at 100 Hz and above. Where the pin carries more current than the loop
* bench allows, kapseg/bench.py runs ramp_ac_nodes.sp instead.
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
Vpin PIN 0 DC {vgstart}
Lpin PIN VG 1e12
.options gmin=1e-15 itl1=1000 itl6=1000
.control
op
let pin_na = vpin#branch * 1e9
let vref_op = v(VREF)
print pin_na vref_op
ac dec 10 100 1meg
let off = v(xan.xcore.tapb) - v(xan.vbt)
wrdata WRDATA_FILE real(v(VREF)) imag(v(VREF)) real(off) imag(off)
rusage all
.endc
.end
