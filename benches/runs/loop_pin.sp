Kapseg core loop gain, operating point pinned: the analog part, broken between the second-stage output and the mirror gate
* kapseg/bench.py runs this deck first and benches/runs/loop.sp, which starts the operating point from
* the transient's node voltages, when this one fails: at fast_hot on the extracted core only the pin
* converged, and at slow_cold only the node voltages.
* Double injection (Middlebrook) at the break, with the comparators, units (off) and ladder in place.
* The operating point: a 1 TH inductor pins VG to a source at the closed loop's own VG, taken from
* the end of the loop_start transient. At 10 Hz and above the inductor is open. kapseg/bench.py sets
* .param code and vgstart and checks the pin's current.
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
Vpin PIN 0 DC {vgstart}
Lpin PIN VG 1e12
.options gmin=1e-15 itl1=1000 itl6=1000
.control
op
let pin_na = vpin#branch * 1e9
let vref_op = v(VREF)
print pin_na vref_op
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
