core with start-up and ladder: PD released after AVDD is up, units off
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
Vavdd AVDD 0 PWL(0 0 1u {vdd})
Vpd PDS 0 PWL(0 {vdd} 2u {vdd} 2.2u 0)
Rpd PDS PD 1k
Bpdb PDB 0 V=v(AVDD)-v(PD)
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 {vdd}
Xcore VREF VG VG VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VBN VBT VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
.control
save v(VREF) v(VG) v(OTA) v(xsu.K) v(CORE_OK) v(xcore.A) v(xcore.B) v(VPD) v(VCAS) @n.xcore.xm1.nsg13_hv_pmos[ids] @n.xsu.xmsp.nsg13_hv_pmos[ids] @n.xsu.xmsn.nsg13_hv_nmos[ids]
tran 20n 40u
wrdata core_start.txt v(VREF) v(VG) v(OTA) v(xsu.K) v(CORE_OK) v(xcore.A) v(xcore.B) v(VPD) v(VCAS) @n.xcore.xm1.nsg13_hv_pmos[ids] @n.xsu.xmsp.nsg13_hv_pmos[ids] @n.xsu.xmsn.nsg13_hv_nmos[ids]
meas tran vref_v avg v(VREF) from=35u to=40u
meas tran ok_us when v(CORE_OK)=1.5 rise=1
.endc
.end
