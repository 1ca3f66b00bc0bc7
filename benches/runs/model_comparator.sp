Kapseg model fit: trip points of three comparators at one temperature, each at its own common mode
* kapseg/model.py sets .temp and each comparator's INN (CM1 to CM3, the ladder tap at its threshold). INP
* sweeps a triangle from 6 mV below INN to 6 mV above and back at 60 mV/s, through the V_BE tap's
* source resistance; a faster ramp reads wider trips, because the latch regenerates slowly just past one.
* VG is a diode PMOS at the core's branch current, as the mirror gate biases each comparator's tail.
.param cm1=CM1 cm2=CM2 cm3=CM3
Vavdd AVDD 0 {vdd}
XMG VG VG AVDD AVDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
IG VG 0 0.72u
Vpd PD 0 0
Vramp RAMP 0 PWL(0 -6m 10m -6m 210m 6m 410m -6m)
Vn1 INN1 0 {cm1}
Vn2 INN2 0 {cm2}
Vn3 INN3 0 {cm3}
Bp1 INPS1 0 V = {cm1} + V(RAMP)
Bp2 INPS2 0 V = {cm2} + V(RAMP)
Bp3 INPS3 0 V = {cm3} + V(RAMP)
Rp1 INPS1 INP1 400k
Rp2 INPS2 INP2 400k
Rp3 INPS3 INP3 400k
X1 INP1 INN1 OUT1 VG PD AVDD 0 comparator
X2 INP2 INN2 OUT2 VG PD AVDD 0 comparator
X3 INP3 INN3 OUT3 VG PD AVDD 0 comparator
* level_down's input
CL1 OUT1 0 2f
CL2 OUT2 0 2f
CL3 OUT3 0 2f
.options method=gear reltol=1e-4
.control
save v(RAMP) v(OUT1) v(OUT2) v(OUT3)
tran 0.1m 410m 0 100u
wrdata WRDATA_FILE v(RAMP) v(OUT1) v(OUT2) v(OUT3)
rusage all
.endc
.end
