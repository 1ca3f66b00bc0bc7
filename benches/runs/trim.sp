Kapseg trim search: the analog part alone at 27 C and AVDD 3.3 V, units off, codes in turn
* kapseg/bench.py writes the trim bits' PWL and TSTOP. PD falls at 1 us, so the start-up kick
* runs as in a part; the header's .temp and vdd are the corner's, so both are set here.
* AVDD-level pins through 1 kohm with 10 ns edges.
Vavdd AVDD 0 PWL(0 0 0.5u 3.3)
Vpd PDS 0 PWL(0 0 0.5u 3.3 1u 3.3 1.01u 0)
Vpdb PDBS 0 PWL(0 0 1u 0 1.01u 3.3)
Rpd PDS PD 1k
Rpdb PDBS PDB 1k
Vt0 TS0 0 PWL(TRIM0_PWL)
Vt1 TS1 0 PWL(TRIM1_PWL)
Vt2 TS2 0 PWL(TRIM2_PWL)
Vt3 TS3 0 PWL(TRIM3_PWL)
Rt0 TS0 TRIM_H0 1k
Rt1 TS1 TRIM_H1 1k
Rt2 TS2 TRIM_H2 1k
Rt3 TS3 TRIM_H3 1k
* units off
Vuoff US 0 0
Vuboff UBS 0 PWL(0 0 0.5u 3.3)
Ru US U 1k
Rub UBS UB 1k
* grounded copies of what precedes the analog part in the top level, so a mismatch run draws the
* analog part's devices as the macro does
DRAWS
XAN VREF VG VG PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1 C2 C3 C4 C5 C6 U U U U U U
+ UB UB UB UB UB UB CORE_OK AVDD 0 kapseg_analog
CLOAD VREF 0 2p
CWPD PD 0 40f
CWPDB PDB 0 40f
.control
option temp=27
save v(VREF)
tran 0.2u TSTOP 0 0.5u
wrdata WRDATA_FILE v(VREF)
rusage all
.endc
.end
