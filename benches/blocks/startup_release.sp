start-up release with the mirror current forced: the OTA's drive where the detector lets go
* VG is driven from a source that raises the mirror's V_SG from 0.3 to 1.25 V over 200 us, so the
* core's currents pass slowly through the detector's threshold; the OTA output is left open.
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
Vavdd AVDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 {vdd}
Vvg VGS 0 PWL(0 {vdd-0.3} 10u {vdd-0.3} 210u {vdd-1.25})
Rvg VGS VG 1k
Xcore VREF VG VGA VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VBN VBT VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
.control
save v(VREF) v(VG) v(VBT) v(xcore.TAPB) v(xsu.K) v(AVDD)
tran 0.1u 210u 0 0.2u
let half = v(AVDD)[0] / 2
meas tran t_release when v(xsu.K)=half rise=1
meas tran vbt_at find v(VBT) at=t_release
meas tran tapb_at find v(xcore.TAPB) at=t_release
meas tran vref_at find v(VREF) at=t_release
meas tran vsg_at find v(VG) at=t_release
* the loop's own point: where the two taps meet on the way up
let diff = v(xcore.TAPB) - v(VBT)
meas tran t_balance when diff=0 cross=last
meas tran vref_balance find v(VREF) at=t_balance
let drive_mv = (tapb_at - vbt_at) * 1e3
let current_fraction = vref_at / vref_balance
let release_vsg_v = v(AVDD)[0] - vsg_at
print drive_mv current_fraction release_vsg_v
.endc
.end
