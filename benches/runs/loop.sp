Kapseg core loop gain: the analog part, broken between the second-stage output and the mirror gate
* Double injection (Middlebrook) at the break, with the comparators, units (off) and ladder in place.
* The operating point starts from every node voltage at the end of the loop_start transient, given as
* .nodeset lines, so that it lands on the closed loop's own state and not on the zero-current
* one; kapseg/bench.py checks that VG and VREF there agree with the transient's, and runs this deck when
* benches/runs/loop_pin.sp fails: pinned to the transient's VG through a 1 TH inductor, the operating
* point needed 1.7 uA at slow_cold on the extracted core, 19 uV from its own VG, and without any guess it
* did not converge there; at fast_hot these node voltages led the operating point to NaN.
* core_ok is held high through 1 kohm, as it is in use. Free, the start-up's switches, which core_ok
* and the detector control, gave the operating point several solutions and it failed to converge.
Vavdd AVDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Vt0 TRIM_H0 0 {vdd*(code-2*floor(code/2))}
Vt1 TRIM_H1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 TRIM_H2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 TRIM_H3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vuoff U 0 0
Vuboff UB 0 {vdd}
XAN VREF VG VGA PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1 C2 C3 C4 C5 C6 U U U U U U
+ UB UB UB UB UB UB CORE_OK AVDD 0 kapseg_analog
CLOAD VREF 0 2p
Vok OKS 0 {vdd}
Rok OKS CORE_OK 1k
Vmx BRK VGA DC 0 AC 0
Vmy BRK VG DC 0 AC 1
Iinj 0 BRK DC 0 AC 0
NODESETS
.options gmin=1e-15 itl1=1000 itl6=1000
.control
op
let vg_op = v(VG)
let vref_op = v(VREF)
print vg_op vref_op
ac dec 40 10 100meg
let tv = -v(VGA)/v(VG)
set acv = $curplot
alter Vmy acmag=0
alter Iinj acmag=1
ac dec 40 10 100meg
let ti = i(vmx)/i(vmy)
let tl = ({$acv}.tv*ti - 1)/({$acv}.tv + ti + 2)
let mag = db(tl)
let ph = 180*cph(tl)/pi
wrdata WRDATA_FILE mag ph
rusage all
.endc
.end
