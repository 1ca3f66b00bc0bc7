OTA systematic input offset: core with start-up and ladder, PD released after AVDD is up, units off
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
save v(VREF) v(VBT) v(xcore.TAPB) v(xcore.D) v(OTA) v(AVDD)
tran 20n 100u
let offset = v(xcore.TAPB) - v(VBT)
let fold = v(xcore.D) - v(OTA)
* offset averaged over the last 10 us; its change from the 10 us before shows that it has settled
meas tran offset_v avg offset from=90u to=100u
meas tran offset_before_v avg offset from=80u to=90u
meas tran vref_v avg v(VREF) from=90u to=100u
meas tran vref_before_v avg v(VREF) from=80u to=90u
meas tran d_minus_ota_v avg fold from=90u to=100u
let offset_uv = offset_v * 1e6
let offset_drift_uv = (offset_v - offset_before_v) * 1e6
let vref_drift_mv = (vref_v - vref_before_v) * 1e3
echo "offset_uv = $&offset_uv"
echo "offset_drift_uv = $&offset_drift_uv"
echo "vref_drift_mv = $&vref_drift_mv"
.endc
.end
