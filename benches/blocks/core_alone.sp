bgr_core alone: AVDD ramp, PD released, a bench kick on the mirror gate, IOUT into 800 kohm
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 klu
Vavdd AVDD 0 PWL(0 0 1u {vdd})
Vpd PDS 0 PWL(0 {vdd} 2u {vdd} 2.2u 0)
Rpd PDS PD 1k
Bpdb PDB 0 V=v(AVDD)-v(PD)
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 {vdd}
Xcore IOUT VG VG VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
* start-up, in place of the start-up block: from 2.5 to 20 us, while IOUT is under 0.4 V, 1 uA is
* drawn out of the mirror gate and 1 uA driven into the sink bias, with the first-stage output
* held at AVDD and the cascode bias lifted
Bwake WAKE 0 V=(time > 2.5u) * (time < 20u) / (1 + exp((v(IOUT) - 0.4) / 0.05))
Bkick VG 0 I=1u * v(WAKE)
Bcas 0 VCAS I=50n * v(WAKE)
Bsink 0 VBN I=1u * v(WAKE)
Bhold AVDD OTA I=v(WAKE) * (v(AVDD) - v(OTA)) / 10k
Rout IOUT 0 800k
.control
save v(IOUT)
tran 20n 30u
meas tran vout_v avg v(IOUT) from=25u to=30u
meas tran vout_drift_v pp v(IOUT) from=25u to=30u
let iout = vout_v / 800k * 1e6
echo "iout_ua = $&iout"
rusage all
.endc
.end
