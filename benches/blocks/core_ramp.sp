core with start-up and ladder, AVDD ramps from 0 to {vdd} in {tramp} with PD low throughout
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.param tramp=100u
Vavdd AVDD 0 PWL(0 0 {tramp} {vdd})
Vpd PD 0 0
Bpdb PDB 0 V=v(AVDD)
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Bt3 TRIM_H3 0 V=v(AVDD)
* core_ok is read as level_down reads it, against half of DVDD
Vhalf HALF 0 {dvdd/2}
Vend TEND 0 {tramp}
Xcore VREF VG VG VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VBN VBT VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
.control
save v(VREF) v(CORE_OK) v(AVDD) v(HALF) v(VG) v(OTA) v(TEND)
* long enough for the 100 us ramp and 60 us after it; the 1 us ramp runs the same window
tran 20n 160u 0 0.2u
wrdata core_ramp.txt v(VREF) v(CORE_OK) v(AVDD) v(VG) v(OTA)
meas tran vref_v avg v(VREF) from=155u to=160u
meas tran vref_peak_v max v(VREF)
meas tran ok_first_us when v(CORE_OK)=v(HALF) rise=1
meas tran ok_us when v(CORE_OK)=v(HALF) rise=last
meas tran avdd_at_ok find v(AVDD) when v(CORE_OK)=v(HALF) rise=last
let error = abs(v(VREF) - vref_v) / vref_v
meas tran settle_01_us when error=1e-3 fall=last
meas tran settle_005_us when error=5e-4 fall=last
.endc
.end
