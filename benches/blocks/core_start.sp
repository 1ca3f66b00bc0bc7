core with start-up and ladder: PD released after AVDD is up, set again at 60 us and released after 20 us
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
Vavdd AVDD 0 PWL(0 0 1u {vdd})
Vpd PDS 0 PWL(0 {vdd} 2u {vdd} 2.2u 0 60u 0 60.2u {vdd} 80u {vdd} 80.2u 0)
Rpd PDS PD 1k
Bpdb PDB 0 V=v(AVDD)-v(PD)
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 {vdd}
Vhalf HALF 0 {vdd/2}
Xcore VREF VG VG VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VBN VBT VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
.control
save v(VREF) v(VG) v(OTA) v(xsu.K) v(CORE_OK) v(HALF) v(xcore.A) v(xcore.B) v(VBN)
tran 20n 140u
wrdata core_start.txt v(VREF) v(VG) v(OTA) v(xsu.K) v(CORE_OK) v(xcore.A) v(xcore.B) v(VBN)

* times from PD's fall, taken at its midpoint (2.1 us and 80.1 us)
meas tran vref_v avg v(VREF) from=55u to=60u
meas tran vref_peak_first_v max v(VREF) from=2u to=60u
meas tran ok_abs when v(CORE_OK)=v(HALF) rise=1
let ok_us = (ok_abs - 2.1u) * 1e6
print ok_us
let error_first = abs(v(VREF) - vref_v) / vref_v
meas tran settle_abs_01 when error_first=1e-3 fall=last from=2u to=60u
meas tran settle_abs_005 when error_first=5e-4 fall=last from=2u to=60u
let settle_01_us = (settle_abs_01 - 2.1u) * 1e6
let settle_005_us = (settle_abs_005 - 2.1u) * 1e6
print settle_01_us settle_005_us

meas tran vref_second_v avg v(VREF) from=135u to=140u
meas tran vref_peak_second_v max v(VREF) from=80u to=140u
meas tran ok2_abs when v(CORE_OK)=v(HALF) rise=1 from=80u
let ok_second_us = (ok2_abs - 80.1u) * 1e6
print ok_second_us
let error_second = abs(v(VREF) - vref_second_v) / vref_second_v
meas tran settle2_abs_01 when error_second=1e-3 fall=last from=80u to=140u
meas tran settle2_abs_005 when error_second=5e-4 fall=last from=80u to=140u
let settle_second_01_us = (settle2_abs_01 - 80.1u) * 1e6
let settle_second_005_us = (settle2_abs_005 - 80.1u) * 1e6
print settle_second_01_us settle_second_005_us
.endc
.end
