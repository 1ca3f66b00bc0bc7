analog part at one temperature with every unit held off: VREF, the comparator word and the core's voltages
* scripts/core_tc.py runs it over temperature, and scripts/model_sweeps.py on mismatch seeds; .param code is
* the trim code.
.include $ROOT/ip/kapseg.spice
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.param code=8
Vavdd AVDD 0 PWL(0 0 0.5u {vdd})
Vpd PD 0 0
Vpdb PDB 0 PWL(0 0 0.5u {vdd})
Vt0 TRIM_H0 0 PWL(0 0 0.5u {vdd*(code-2*floor(code/2))})
Vt1 TRIM_H1 0 PWL(0 0 0.5u {vdd*(floor(code/2)-2*floor(code/4))})
Vt2 TRIM_H2 0 PWL(0 0 0.5u {vdd*(floor(code/4)-2*floor(code/8))})
Vt3 TRIM_H3 0 PWL(0 0 0.5u {vdd*(floor(code/8)-2*floor(code/16))})
Vuoff U 0 0
Vuboff UB 0 PWL(0 0 0.5u {vdd})
XAN VREF VG VG PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1 C2 C3 C4 C5 C6 U U U U U U
+ UB UB UB UB UB UB CORE_OK AVDD 0 kapseg_analog
CLOAD VREF 0 2p
.control
save v(VREF) v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(xan.vbt) v(xan.t1) v(xan.t2) v(xan.t3) v(xan.t4) v(xan.t5) v(xan.t6) v(xan.xcore.a) v(xan.xcore.b) v(xan.xcore.e2)
tran 0.2u 60u 0 0.5u
meas tran vref_v avg v(VREF) from=55u to=60u
meas tran vbt_v avg v(xan.vbt) from=55u to=60u
meas tran t1_v avg v(xan.t1) from=55u to=60u
meas tran t2_v avg v(xan.t2) from=55u to=60u
meas tran t3_v avg v(xan.t3) from=55u to=60u
meas tran t4_v avg v(xan.t4) from=55u to=60u
meas tran t5_v avg v(xan.t5) from=55u to=60u
meas tran t6_v avg v(xan.t6) from=55u to=60u
meas tran va_v avg v(xan.xcore.a) from=55u to=60u
meas tran vb_v avg v(xan.xcore.b) from=55u to=60u
meas tran ve2_v avg v(xan.xcore.e2) from=55u to=60u
meas tran c1_v find v(C1) at=59.5u
meas tran c2_v find v(C2) at=59.5u
meas tran c3_v find v(C3) at=59.5u
meas tran c4_v find v(C4) at=59.5u
meas tran c5_v find v(C5) at=59.5u
meas tran c6_v find v(C6) at=59.5u
.endc
.end
