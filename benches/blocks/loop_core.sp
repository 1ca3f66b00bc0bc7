core loop gain, double injection between the second-stage output and the mirror gate
.options method=gear reltol=1e-4 gmin=1e-15 itl1=1000 itl6=1000
Vavdd AVDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 {vdd}
Xcore VREF VG VGA VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VBN VBT VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
Vmx BRK VGA DC 0 AC 0
Vmy BRK VG DC 0 AC 1
Iinj 0 BRK DC 0 AC 0
* DC pin: a source through a huge inductor holds VG, so the operating point has no feedback loop
* to solve; the pin is moved until it carries no current, which is the closed loop's own point,
* and at 10 Hz and above the inductor is open, so the loop gain sees no trace of it
Vpin PIN 0 DC {vdd-0.8}
Lpin PIN VG 1e12
.control
op
let vd = v(AVDD)
let lo = vd - 1.5
let hi = vd - 0.3
dc Vpin $&lo $&hi 2m
let ip = vpin#branch
print ip[0] ip[length(ip)-1]
meas dc x0 when ip=0 cross=1
let lo = x0 - 4m
let hi = x0 + 4m
dc Vpin $&lo $&hi 20u
let ip = vpin#branch
meas dc x1 when ip=0 cross=1
let lo = x1 - 40u
let hi = x1 + 40u
dc Vpin $&lo $&hi 0.5u
let ip = vpin#branch
meas dc x2 when ip=0 cross=1
set xpin = $&x2
alter Vpin dc = $xpin
op
print v(VREF) v(VG) v(OTA) v(VPT) v(xcore.A) v(xcore.B) v(xsu.K) v(CORE_OK) vpin#branch
ac dec 20 10 100meg
let tv = -v(VGA)/v(VG)
set acv = $curplot
alter Vmy acmag=0
alter Iinj acmag=1
ac dec 20 10 100meg
let ti = i(vmx)/i(vmy)
let tl = ({$acv}.tv*ti - 1)/({$acv}.tv + ti + 2)
let mag = db(tl)
let ph = 180*cph(tl)/pi
meas ac ugf when mag=0 fall=1
meas ac pm_raw find ph when mag=0 fall=1
meas ac f180 when ph=-180 fall=1
meas ac gm_raw find mag at=f180
let pm = 180 + pm_raw
let gmdb = -gm_raw
let dc_gain = mag[0]
print dc_gain pm gmdb
wrdata loop_core.txt mag ph db({$acv}.tv) db(ti) 180*cph({$acv}.tv)/pi 180*cph(ti)/pi
.endc
.end
