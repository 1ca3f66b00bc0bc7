core with start-up and ladder, AVDD ramps from 0 to {vdd} in 10 ms, PD low throughout
* core_ok must not rise while VREF is still held down by the supply. It is read as level_down reads
* it, against half of DVDD, since below that an AVDD of a few tenths of a volt is no logic level.
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 klu
Vavdd AVDD 0 PWL(0 0 10m {vdd})
Vpd PD 0 0
Bpdb PDB 0 V=v(AVDD)
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Bt3 TRIM_H3 0 V=v(AVDD)
Xcore VREF VG VG VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VBN VBT VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
Vhalf DHALF 0 {dvdd/2}
.control
save v(DHALF) v(VREF) v(CORE_OK) v(AVDD) v(VG) v(OTA) v(xcore.A) v(xcore.B) v(xsu.HN)
* steps of at most 0.2 us: with 2 us, ngspice stopped with a timestep too small on Q1 at AVDD
* 1.03 V (ss, 125 C), where the start-up relaxes below the first stage's headroom
tran 1u 10.2m 0 0.2u
* core_ok can fall again soon after it first rises: its rise takes the floor off the OTA's bias and
* opens the handover clamp, VREF moves by up to 15 mV, and the output-headroom check trips again
* while AVDD is within 20 mV of its threshold. Each fall resets the controller (asynchronous
* assertion), so READY follows the last rise, which is the one judged; the first is printed too.
meas tran ok_first_ms when v(CORE_OK)=v(DHALF) rise=1
meas tran ok_ms when v(CORE_OK)=v(DHALF) rise=last
meas tran avdd_at_ok find v(AVDD) when v(CORE_OK)=v(DHALF) rise=last
meas tran vref_at_ok find v(VREF) when v(CORE_OK)=v(DHALF) rise=last
meas tran vref_final find v(VREF) at=10.2m
meas tran vref_peak_v max v(VREF)
* READY can rise 36 cycles of 1 MHz after core_ok's last rise at the earliest (synchroniser, hold-off,
* samples, settling)
let t_ready = ok_ms + 36u
meas tran vref_at_ready find v(VREF) at=t_ready
let error_pct = 100 * abs(vref_at_ready - vref_final) / vref_final
print error_pct
wrdata slow_ramp.txt v(VREF) v(CORE_OK) v(AVDD) v(VG) v(OTA) v(xcore.A) v(xcore.B) v(xsu.HN)
rusage all
.endc
.end
