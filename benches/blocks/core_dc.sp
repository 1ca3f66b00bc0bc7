core with start-up and ladder, DC over temperature, units off
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl6=500
Vavdd AVDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 {vdd}
Xcore VREF VG VG VPT VPD VCAS VBT OTA TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
* operating point by a transient start from a 20 us supply ramp: the start-up circuit chooses the state, as on silicon
.options optran 1 1 1 50n 80u 20u
.control
op
print v(VREF) v(VG) v(VPT) v(VBT) v(xcore.A) v(xcore.B) v(xcore.E2) v(CORE_OK) v(xsu.K) v(xsu.HD) -i(Vavdd)
print @n.xcore.xm1.nsg13_hv_pmos[ids]
dc temp -40 125 5
wrdata core_dc.txt v(VREF) v(VBT) v(xcore.A) i(Vavdd)
let vmax = maximum(v(VREF))
let vmin = minimum(v(VREF))
print vmax vmin
.endc
.end
