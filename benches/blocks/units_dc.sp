units forced on, their currents against temperature
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl6=500
Vavdd AVDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 {vdd}
Ven EN 0 {vdd}
Venb ENB 0 0
Xcore VREF VG VG VPT VPD VCAS VBT OTA TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Xu1 EN ENB VPT VG O1 AVDD 0 unit_cold wt=0.150u lt=64u wp=0.90u lp=64u
Xu2 EN ENB VPT VG O2 AVDD 0 unit_cold wt=0.340u lt=64u wp=1.191u lp=64u
Xu3 EN ENB VPT VG O3 AVDD 0 unit_cold wt=0.285u lt=16u wp=0.942u lp=16u
Xu4 EN ENB VPT VG O4 AVDD 0 unit_hot wt=0.525u lt=16u wp=0.990u lp=16u
Xu5 EN ENB VPT VG O5 AVDD 0 unit_hot wt=0.832u lt=64u wp=1.448u lp=64u
Xu6 EN ENB VPT VG O6 AVDD 0 unit_hot wt=1.902u lt=64u wp=3.078u lp=64u
V1 O1 VRC 0
V2 O2 VRC 0
V3 O3 VRC 0
V4 O4 VRC 0
V5 O5 VRC 0
V6 O6 VRC 0
.nodeset v(VG)={vdd-1.0} v(xcore.A)=0.58 v(xcore.B)=0.58 v(VREF)=1.0 v(VPT)={vdd-0.8}
.control
save all @n.xcore.xm1.nsg13_hv_pmos[ids] @n.xcore.xmpt.nsg13_hv_pmos[ids]
dc temp -40 125 5
wrdata units_dc.txt i(V1) i(V2) i(V3) i(V4) i(V5) i(V6) v(VREF) v(VBT) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) @n.xcore.xm1.nsg13_hv_pmos[ids] @n.xcore.xmpt.nsg13_hv_pmos[ids]
.endc
.end
