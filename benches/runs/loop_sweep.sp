Kapseg core loop opened at the mirror gate, whose voltage is ramped from AVDD to 0 V: the operating points
* The same circuit as the loop bench, with VG driven by a source that falls from AVDD to 0 V over
* 400 us, slowly against the loop's microseconds, so its current is the loop's DC current into the
* mirror gate at each VG, plus 10 nA that charges the gate. The closed loop can rest wherever that
* current changes sign. A DC sweep did the same but failed to converge between 5 mV steps with the
* core's extracted layout, and took 7 s a point. Every source rises from 0 V over the first 5 us:
* started at full supply, the operating point at 0 s went to NaN at slow_cold on a Q1 unit.
Vavdd AVDD 0 PWL(0 0 5u {vdd})
Vpd PD 0 0
Vpdb PDB 0 PWL(0 0 5u {vdd})
Vt0 TRIM_H0 0 PWL(0 0 5u {vdd*(code-2*floor(code/2))})
Vt1 TRIM_H1 0 PWL(0 0 5u {vdd*(floor(code/2)-2*floor(code/4))})
Vt2 TRIM_H2 0 PWL(0 0 5u {vdd*(floor(code/4)-2*floor(code/8))})
Vt3 TRIM_H3 0 PWL(0 0 5u {vdd*(floor(code/8)-2*floor(code/16))})
Vuoff U 0 0
Vuboff UB 0 PWL(0 0 5u {vdd})
XAN VREF VG VGA PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1 C2 C3 C4 C5 C6 U U U U U U
+ UB UB UB UB UB UB CORE_OK AVDD 0 kapseg_analog
CLOAD VREF 0 2p
Vok OKS 0 PWL(0 0 5u {vdd})
Rok OKS CORE_OK 1k
Vmx BRK VGA DC 0 AC 0
Vmy BRK VG DC 0 AC 1
Iinj 0 BRK DC 0 AC 0
Vsw VG 0 PWL(0 0 5u {vdd} 20u {vdd} 420u 0)
.options gmin=1e-15 itl1=1000 itl6=1000
.control
save i(vsw)
tran 0.5u 420u 20u 1u
wrdata WRDATA_FILE i(vsw)
rusage all
.endc
.end
