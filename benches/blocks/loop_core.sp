core loop gain, double injection between the OTA output and the second-stage gate
.options method=gear reltol=1e-4 gmin=1e-15 itl1=1000 itl6=1000
.param inj=0
Vavdd AVDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 {vdd}
Xcore VREF VG VGA VPT VPD VCAS VBT OTA TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
Vmx BRK VGA DC 0 AC 0
Vmy BRK VG DC 0 AC {1-inj}
Iinj 0 BRK DC 0 AC {inj}
.nodeset v(VG)={vdd-1.0} v(xcore.A)=0.58 v(xcore.B)=0.58 v(VREF)=1.0 v(VPT)={vdd-0.9} v(OTA)=0.6 v(VGA)={vdd-1.0}
.control
op
print v(VREF) v(VG) v(OTA) v(VPT) v(xcore.A) v(xcore.B) v(xsu.K) v(CORE_OK)
ac dec 20 10 100meg
let tv = -v(VGA)/v(VG)
alterparam inj=1
reset
ac dec 20 10 100meg
let ti = i(vmx)/i(vmy)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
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
wrdata loop_core.txt mag ph db(ac1.tv) db(ti) 180*cph(ac1.tv)/pi 180*cph(ti)/pi
.endc
.end
