analog core at code 8, 27 C, 3.3 V: VREF and the OTA input offset, for the spread shares
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
Vavdd AVDD 0 PWL(0 0 1u 3.3)
Vpd PDS 0 PWL(0 3.3 2u 3.3 2.2u 0)
Rpd PDS PD 1k
Bpdb PDB 0 V=v(AVDD)-v(PD)
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 PWL(0 0 1u 3.3)
Xcore VREF VG VG VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VBN VBT VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
.control
option temp=27
tran 50n 40u
meas tran vref_v avg v(VREF) from=35u to=40u
meas tran tapb_v avg v(xcore.tapb) from=35u to=40u
meas tran vbt_v avg v(vbt) from=35u to=40u
let offset_mv = (tapb_v - vbt_v)*1000
print offset_mv
.endc
.end
