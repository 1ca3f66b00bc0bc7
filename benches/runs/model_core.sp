Kapseg model fit: the analog part at one temperature, units off, then one group on and off one by one
* kapseg/model.py writes the units' PWL, PD's fall, TSTOP and the largest step, and sets .temp and the code.
* PD falls at about 2 us, so the start-up runs as in a part and core_ok's rise gives the wake-up. VREF, the
* V_BE tap, the ladder taps and the core's own nodes (Q1's V_BE on A, the B branch, dV_BE across R1 on E2)
* are taken with every unit off at 90 us; then one group's units turn on together, and off again one by
* one, each taking its step.
* AVDD-level pins through 1 kohm with 10 ns edges.
Vavdd AVDD 0 PWL(0 0 0.5u {vdd})
Vpd PDS 0 PWL(0 0 0.5u {vdd} PD_FALL {vdd} PD_DONE 0)
Vpdb PDBS 0 PWL(0 0 PD_FALL 0 PD_DONE {vdd})
Rpd PDS PD 1k
Rpdb PDBS PDB 1k
Vt0 TS0 0 PWL(0 0 0.5u {vdd*(code-2*floor(code/2))})
Vt1 TS1 0 PWL(0 0 0.5u {vdd*(floor(code/2)-2*floor(code/4))})
Vt2 TS2 0 PWL(0 0 0.5u {vdd*(floor(code/4)-2*floor(code/8))})
Vt3 TS3 0 PWL(0 0 0.5u {vdd*(floor(code/8)-2*floor(code/16))})
Rt0 TS0 TRIM_H0 1k
Rt1 TS1 TRIM_H1 1k
Rt2 TS2 TRIM_H2 1k
Rt3 TS3 TRIM_H3 1k
Vu1 US1 0 PWL(U1_PWL)
Vu2 US2 0 PWL(U2_PWL)
Vu3 US3 0 PWL(U3_PWL)
Vu4 US4 0 PWL(U4_PWL)
Vu5 US5 0 PWL(U5_PWL)
Vu6 US6 0 PWL(U6_PWL)
Vub1 UBS1 0 PWL(UB1_PWL)
Vub2 UBS2 0 PWL(UB2_PWL)
Vub3 UBS3 0 PWL(UB3_PWL)
Vub4 UBS4 0 PWL(UB4_PWL)
Vub5 UBS5 0 PWL(UB5_PWL)
Vub6 UBS6 0 PWL(UB6_PWL)
Ru1 US1 U1 1k
Ru2 US2 U2 1k
Ru3 US3 U3 1k
Ru4 US4 U4 1k
Ru5 US5 U5 1k
Ru6 US6 U6 1k
Rub1 UBS1 UB1 1k
Rub2 UBS2 UB2 1k
Rub3 UBS3 UB3 1k
Rub4 UBS4 UB4 1k
Rub5 UBS5 UB5 1k
Rub6 UBS6 UB6 1k
XAN VREF VG VG PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1 C2 C3 C4 C5 C6 U1 U2 U3 U4 U5 U6
+ UB1 UB2 UB3 UB4 UB5 UB6 CORE_OK AVDD 0 kapseg_analog
CLOAD VREF 0 2p
CWPD PD 0 40f
CWPDB PDB 0 40f
* the level shifters' inputs that the comparators and core_ok drive in the macro
CLC1 C1 0 2f
CLC2 C2 0 2f
CLC3 C3 0 2f
CLC4 C4 0 2f
CLC5 C5 0 2f
CLC6 C6 0 2f
CLOK CORE_OK 0 2f
.control
save v(VREF) v(xan.vbt) v(xan.t1) v(xan.t2) v(xan.t3) v(xan.t4) v(xan.t5) v(xan.t6) v(CORE_OK) v(xan.xcore.a) v(xan.xcore.b) v(xan.xcore.e2)
tran 0.2u TSTOP 0 MAXSTEP
wrdata WRDATA_FILE v(VREF) v(xan.vbt) v(xan.t1) v(xan.t2) v(xan.t3) v(xan.t4) v(xan.t5) v(xan.t6) v(CORE_OK) v(xan.xcore.a) v(xan.xcore.b) v(xan.xcore.e2)
rusage all
.endc
.end
