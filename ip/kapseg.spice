* kapseg: duty-cycled 1.000 V reference, top level

* the controller's d_cosim wrapper is no transistor cell, so the top brings it in
.include ip/ctrl.spice

.subckt kapseg AVDD DVDD VSS EN CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF READY

* DVDD-domain inputs to AVDD
XLEN EN EN_H ENB_H DVDD AVDD VSS level_up
XLT0 TRIM0 TRIM_H0 TRIMB_H0 DVDD AVDD VSS level_up
XLT1 TRIM1 TRIM_H1 TRIMB_H1 DVDD AVDD VSS level_up
XLT2 TRIM2 TRIM_H2 TRIMB_H2 DVDD AVDD VSS level_up
XLT3 TRIM3 TRIM_H3 TRIMB_H3 DVDD AVDD VSS level_up
XSENSE DVDD ENB_H PD PDB AVDD VSS dvdd_sense

* analog part on AVDD; the loop bench breaks VGA from VG on this subcircuit
XAN VREF VG VG PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1_H C2_H C3_H C4_H C5_H C6_H U1_H U2_H U3_H U4_H U5_H U6_H
+ UB1_H UB2_H UB3_H UB4_H UB5_H UB6_H CORE_OK_H AVDD VSS kapseg_analog

* AVDD-domain word and core_ok to DVDD
XLD1 C1_H C1 DVDD VSS level_down
XLD2 C2_H C2 DVDD VSS level_down
XLD3 C3_H C3 DVDD VSS level_down
XLD4 C4_H C4 DVDD VSS level_down
XLD5 C5_H C5 DVDD VSS level_down
XLD6 C6_H C6 DVDD VSS level_down
XLDOK CORE_OK_H CORE_OK DVDD VSS level_down

* controller, RTL in d_cosim
XCTRL CLK EN CORE_OK C1 C2 C3 C4 C5 C6 U1 U2 U3 U4 U5 U6 READY DVDD VSS ctrl

* unit enables to AVDD
XLU1 U1 U1_H UB1_H DVDD AVDD VSS level_up
XLU2 U2 U2_H UB2_H DVDD AVDD VSS level_up
XLU3 U3 U3_H UB3_H DVDD AVDD VSS level_up
XLU4 U4 U4_H UB4_H DVDD AVDD VSS level_up
XLU5 U5 U5_H UB5_H DVDD AVDD VSS level_up
XLU6 U6 U6_H UB6_H DVDD AVDD VSS level_up

* estimated wire loads
CWPD PD VSS 40f
CWPDB PDB VSS 40f
.ends kapseg

* core, start-up, ladder, comparators and correction units: everything on AVDD but the level shifters
.subckt kapseg_analog VREF VG VGA PD PDB TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 C1_H C2_H C3_H C4_H C5_H C6_H
+ U1_H U2_H U3_H U4_H U5_H U6_H UB1_H UB2_H UB3_H UB4_H UB5_H UB6_H CORE_OK_H AVDD VSS
* core, start-up and ladder
XCORE VREF VG VGA VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD VSS bgr_core
XSTART VG VPD VCAS OTA VBN VBT VREF CORE_OK_H PD PDB AVDD VSS startup
XLAD VREF T1 T2 T3 T4 T5 T6 VRC VSS ladder

* segment comparators, V_BE tap against ladder taps
XC1 VBT T1 C1_H VG PD AVDD VSS comparator
XC2 VBT T2 C2_H VG PD AVDD VSS comparator
XC3 VBT T3 C3_H VG PD AVDD VSS comparator
XC4 VBT T4 C4_H VG PD AVDD VSS comparator
XC5 VBT T5 C5_H VG PD AVDD VSS comparator
XC6 VBT T6 C6_H VG PD AVDD VSS comparator

* units' own copy of the mirror gate: a unit that switches kicks its gate node, and on VG
* itself that moved VREF by 9 mV for 15 us
* a quarter of a mirror unit, about 0.15 uA, through an NMOS mirror into a diode at the
* density of the former 8/16 um unit, against which the units' copies are sized
XGU1 NGU VG AVDD AVDD sg13_hv_pmos w=1.05u l=30u as=0.36p ad=0.36p ps=2.78u pd=2.78u
XGU2 NGU NGU VSS VSS sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGU3 VGU NGU VSS VSS sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGU4 VGU VGU AVDD AVDD sg13_hv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* correction units into RC; sizes place each zero on its comparator threshold at tt
* (units_dc block bench), ratios a and b against the core's mirror unit and VPT diode
XU1 U1_H UB1_H VPT VGU VRC AVDD VSS unit_cold wt=0.15u lt=64u wp=0.90u lp=64u
XU2 U2_H UB2_H VPT VGU VRC AVDD VSS unit_cold wt=0.34u lt=64u wp=1.191u lp=64u
XU3 U3_H UB3_H VPT VGU VRC AVDD VSS unit_cold wt=0.2855u lt=16u wp=0.942u lp=16u
XU4 U4_H UB4_H VPT VGU VRC AVDD VSS unit_hot wt=0.525u lt=16u wp=0.9895u lp=16u
XU5 U5_H UB5_H VPT VGU VRC AVDD VSS unit_hot wt=0.832u lt=64u wp=1.4478u lp=64u
XU6 U6_H UB6_H VPT VGU VRC AVDD VSS unit_hot wt=1.902u lt=64u wp=3.0781u lp=64u

* estimated wire loads
CWVREF VREF VSS 50f
CWVBT VBT VSS 40f
CWVG VG VSS 60f
CWVPT VPT VSS 40f
CWVGU VGU VSS 40f
CWVRC VRC VSS 30f
.ends kapseg_analog
