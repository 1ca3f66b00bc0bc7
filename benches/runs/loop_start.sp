Kapseg core loop, start-up to the closed-loop operating point for the loop bench
* Every supply and level ramps with AVDD over 5 us: over 0.5 us, the extracted core at slow_cold
* stopped at 3.2 us with a timestep too small on a Q1 unit. The loop bench's pin and its 1 TH inductor are
* left out: over 150 us the inductor would carry only picoamperes, and with the core's extracted
* layout it stopped the transient at 5.3 us with a timestep too small on VG.
* 150 us: at 60 us VG was still some millivolts from its DC point, which left 26 nA on the pin.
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
Vmx BRK VGA DC 0 AC 0
Vmy BRK VG DC 0 AC 1
Iinj 0 BRK DC 0 AC 0
.control
save v(vg) v(VREF)
tran 0.2u 150u 0 0.5u
wrdata WRDATA_FILE v(vg) v(VREF)
wrnodev loop_start_nodes.txt
rusage all
.endc
.end
