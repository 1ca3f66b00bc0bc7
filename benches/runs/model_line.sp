Kapseg model fit: the analog part at the corner's temperature and one AVDD, units off
* kapseg/model.py runs it at AVDD 1.8, 2.4, 3.0 and 3.6 V and writes the supply, PD's fall (about 2 us) and
* the largest step. Each supply gets its own start-up: a 0.6 V step of AVDD in 5 us left VREF ringing by
* 5 mV for more than 20 us at fast_hot. VREF is taken at TSTOP less 0.5 us (90 us).
Vavdd AVDD 0 PWL(0 0 0.5u SUPPLY)
Vpd PDS 0 PWL(0 0 0.5u SUPPLY PD_FALL SUPPLY PD_DONE 0)
Vpdb PDBS 0 PWL(0 0 PD_FALL 0 PD_DONE SUPPLY)
Rpd PDS PD 1k
Rpdb PDBS PDB 1k
Vt0 TS0 0 PWL(0 0 0.5u {SUPPLY*(code-2*floor(code/2))})
Vt1 TS1 0 PWL(0 0 0.5u {SUPPLY*(floor(code/2)-2*floor(code/4))})
Vt2 TS2 0 PWL(0 0 0.5u {SUPPLY*(floor(code/4)-2*floor(code/8))})
Vt3 TS3 0 PWL(0 0 0.5u {SUPPLY*(floor(code/8)-2*floor(code/16))})
Rt0 TS0 TRIM_H0 1k
Rt1 TS1 TRIM_H1 1k
Rt2 TS2 TRIM_H2 1k
Rt3 TS3 TRIM_H3 1k
Vuoff US 0 0
Vuboff UBS 0 PWL(0 0 0.5u SUPPLY)
Ru US U 1k
Rub UBS UB 1k
XAN VREF VG VG PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1 C2 C3 C4 C5 C6 U U U U U U
+ UB UB UB UB UB UB CORE_OK AVDD 0 kapseg_analog
CLOAD VREF 0 2p
CWPD PD 0 40f
CWPDB PDB 0 40f
.control
save v(VREF)
tran 0.2u TSTOP 0 MAXSTEP
wrdata WRDATA_FILE v(VREF)
rusage all
.endc
.end
