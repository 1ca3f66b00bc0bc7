units forced on: each unit's current into RC at one temperature, from a transient start
* run at -40, 27 and 125 C with scripts/blockrun.py --temp; a DC sweep over temperature found no
* operating point here (doc/failures/dc-operating-point.md), so the core starts as the part would.
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
Vavdd AVDD 0 PWL(0 0 0.5u {vdd})
Vpd PD 0 0
Vpdb PDB 0 PWL(0 0 0.5u {vdd})
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 PWL(0 0 0.5u {vdd})
Ven EN 0 PWL(0 0 0.5u {vdd})
Venb ENB 0 0
Xcore VREF VG VG VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VBN VBT VREF CORE_OK PD PDB AVDD 0 startup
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
.control
save i(V1) i(V2) i(V3) i(V4) i(V5) i(V6) v(VREF) v(CORE_OK)
tran 0.2u 30u 0 0.5u
meas tran i1_a avg i(V1) from=25u to=30u
meas tran i2_a avg i(V2) from=25u to=30u
meas tran i3_a avg i(V3) from=25u to=30u
meas tran i4_a avg i(V4) from=25u to=30u
meas tran i5_a avg i(V5) from=25u to=30u
meas tran i6_a avg i(V6) from=25u to=30u
meas tran vref_v avg v(VREF) from=25u to=30u
meas tran core_ok_v find v(CORE_OK) at=30u
.endc
.end
