Kapseg model fit: the analog part at the corner's temperature, units off, AVDD at 1.8, 2.4, 3.0 and 3.6 V
* PD falls at about 2 us (kapseg/model.py writes the time and the largest step) with AVDD at 1.8 V; AVDD then
* ramps up by 0.6 V in 5 us at 60, 85 and 110 us, and VREF is taken at the end of each level. A 1 us step
* left VREF 3 mV off for more than 10 us.
Vavdd AVDD 0 PWL(0 0 0.5u 1.8 60u 1.8 65u 2.4 85u 2.4 90u 3.0 110u 3.0 115u 3.6)
Vpd PDS 0 PWL(0 0 0.5u 1.8 PD_FALL 1.8 PD_DONE 0)
Bpdb PDBS 0 V = V(AVDD) * min(max((time - PD_FALL) / 10n, 0), 1)
Rpd PDS PD 1k
Rpdb PDBS PDB 1k
* trim bits and the units' off level follow AVDD, as the level shifters' outputs do
Bt0 TS0 0 V = {code-2*floor(code/2)} * V(AVDD)
Bt1 TS1 0 V = {floor(code/2)-2*floor(code/4)} * V(AVDD)
Bt2 TS2 0 V = {floor(code/4)-2*floor(code/8)} * V(AVDD)
Bt3 TS3 0 V = {floor(code/8)-2*floor(code/16)} * V(AVDD)
Rt0 TS0 TRIM_H0 1k
Rt1 TS1 TRIM_H1 1k
Rt2 TS2 TRIM_H2 1k
Rt3 TS3 TRIM_H3 1k
Vuoff US 0 0
Buboff UBS 0 V = V(AVDD)
Ru US U 1k
Rub UBS UB 1k
XAN VREF VG VG PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1 C2 C3 C4 C5 C6 U U U U U U
+ UB UB UB UB UB UB CORE_OK AVDD 0 kapseg_analog
CLOAD VREF 0 2p
CWPD PD 0 40f
CWPDB PDB 0 40f
.control
save v(VREF) v(AVDD)
tran 0.2u 135.5u 0 MAXSTEP
wrdata WRDATA_FILE v(VREF) v(AVDD)
.endc
.end
