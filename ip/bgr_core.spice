* bgr_core: current-mode bandgap core with its OTA, Q3 PTAT copy and R1 trim
.subckt bgr_core IOUT VG VGA VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD VSS

* mirror: one unit per branch, two for the output
* gm/ID 4.0 at ss, -40 C (less elsewhere) at about 0.6 uA, 126 um2 each as before
* saturation voltage about 0.5 V, so the output unit keeps 0.3 V in hand at AVDD 1.8 V
XM1 A VG AVDD AVDD sg13_hv_pmos w=4.2u l=30u as=1.43p ad=1.43p ps=9.08u pd=9.08u
XM2 B VG AVDD AVDD sg13_hv_pmos w=4.2u l=30u as=1.43p ad=1.43p ps=9.08u pd=9.08u
XM3A IOUT VG AVDD AVDD sg13_hv_pmos w=4.2u l=30u as=1.43p ad=1.43p ps=9.08u pd=9.08u
XM3B IOUT VG AVDD AVDD sg13_hv_pmos w=4.2u l=30u as=1.43p ad=1.43p ps=9.08u pd=9.08u

* Q1: 8 unit npn, 36 nA each at 27 C
* self-heating off on every npn: at 0.2 uW it is a few mK, and its thermal node stalls the solver at zero current
XQ1_1 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_7 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_8 A A VSS VSS npn13G2 Nx=1 selft=0

* A-side dummies: collector-substrate leakage of 64 units on each side, so hot leakage leaves dVBE alone;
* drawn as 58 units in the ring around Q1 and Q2, one instance of m=58 here: shorted, they carry no
* mismatch draw that matters, and 58 instances made every macro transient slower
XQD A A A VSS npn13G2 Nx=1 selft=0 m=58

* output leakage twin: cancels the two branch leakages that the mirror copies into IOUT above 100 C;
* 128 drawn units, one instance of m=128 here: its one mismatch draw moves a leakage that matters only
* above 100 C, where no mismatch run is made
XQO IOUT VSS VSS VSS npn13G2 Nx=1 selft=0 m=128

* Q2: 64 unit npn, each instance its own IS draw
XQ2_1 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_2 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_3 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_4 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_5 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_6 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_7 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_8 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_9 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_10 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_11 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_12 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_13 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_14 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_15 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_16 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_17 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_18 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_19 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_20 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_21 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_22 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_23 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_24 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_25 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_26 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_27 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_28 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_29 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_30 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_31 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_32 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_33 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_34 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_35 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_36 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_37 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_38 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_39 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_40 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_41 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_42 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_43 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_44 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_45 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_46 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_47 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_48 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_49 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_50 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_51 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_52 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_53 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_54 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_55 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_56 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_57 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_58 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_59 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_60 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_61 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_62 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_63 B B E2 VSS npn13G2 Nx=1 selft=0
XQ2_64 B B E2 VSS npn13G2 Nx=1 selft=0

* R1 with binary trim segments at the VSS end
* rppd 0.5u wide is 514 ohm per um; one LSB is 1.3 % of R1, about 6 mV at VREF
XR1F E2 T3 VSS rppd w=0.5u l={(r1f_um)*1e-6}
XR1S3 T3 T2 VSS rppd w=0.5u l={(8*lsb_um)*1e-6}
XR1S2 T2 T1 VSS rppd w=0.5u l={(4*lsb_um)*1e-6}
XR1S1 T1 T0 VSS rppd w=0.5u l={(2*lsb_um)*1e-6}
XR1S0 T0 VSS VSS rppd w=0.5u l={(lsb_um)*1e-6}
* at 10u the on-resistance of three closed switches changed by a third of an LSB between 1.8 and
* 3.6 V at ss and 125 C, so VREF at 1.8 V fell 2 mV at the hot end; 40u leaves a twelfth
XMT3 T3 TRIM_H3 T2 VSS sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMT2 T2 TRIM_H2 T1 VSS sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMT1 T1 TRIM_H1 T0 VSS sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMT0 T0 TRIM_H0 VSS VSS sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* R2 from each side to VSS, tapped at 3/4 for the OTA
XR2AT A VBT VSS rppd w=0.5u l={(r2top_um)*1e-6}
XR2AB VBT VSS VSS rppd w=0.5u l={(r2bot_um)*1e-6}
XR2BT B TAPB VSS rppd w=0.5u l={(r2top_um)*1e-6}
XR2BB TAPB VSS VSS rppd w=0.5u l={(r2bot_um)*1e-6}

* Q3: PTAT copy into the VPT diode, collector held near VREF - VGS
XQ3_1 QC A VSS VSS npn13G2 Nx=1 selft=0
XQ3_2 QC A VSS VSS npn13G2 Nx=1 selft=0
XQ3_3 QC A VSS VSS npn13G2 Nx=1 selft=0
XQ3_4 QC A VSS VSS npn13G2 Nx=1 selft=0
XQ3_5 QC A VSS VSS npn13G2 Nx=1 selft=0
XQ3_6 QC A VSS VSS npn13G2 Nx=1 selft=0
XQ3_7 QC A VSS VSS npn13G2 Nx=1 selft=0
XQ3_8 QC A VSS VSS npn13G2 Nx=1 selft=0
* cascode keeps Q3 within BVCEO; its gate is one long NMOS diode fed from VG, about 1.15 V
* with the gate on VREF, Q3 saturated at low current and its base current made zero current stable
* an eighth of a mirror unit
XMVC VCAS VG AVDD AVDD sg13_hv_pmos w=0.52u l=30u as=0.18p ad=0.18p ps=1.72u pd=1.72u
XMCD VCAS VCAS VSS VSS sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3 VPT VCAS QC VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPT VPT VPT AVDD AVDD sg13_hv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Q4: a copy of Q1 into a small diode for the start-up detector
* VPT carries the units' copies and lags by microseconds; a one-unit Q4 charged VPD too slowly
* to stop the kick before the core overshot, so Q4 carries the full Q1 current
XQ4_1 QD A VSS VSS npn13G2 Nx=1 selft=0
XQ4_2 QD A VSS VSS npn13G2 Nx=1 selft=0
XQ4_3 QD A VSS VSS npn13G2 Nx=1 selft=0
XQ4_4 QD A VSS VSS npn13G2 Nx=1 selft=0
XQ4_5 QD A VSS VSS npn13G2 Nx=1 selft=0
XQ4_6 QD A VSS VSS npn13G2 Nx=1 selft=0
XQ4_7 QD A VSS VSS npn13G2 Nx=1 selft=0
XQ4_8 QD A VSS VSS npn13G2 Nx=1 selft=0
XMC4 VPD VCAS QD VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD VPD VPD AVDD AVDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OTA: PMOS pair folded into NMOS sinks, PMOS mirror loads, PMOS common-source second stage
* The second stage's PMOS runs at the loads' current density, so its VSG equals theirs and the
* first stage's two outputs D and OTA sit at the same voltage: the cascodes, sinks and loads of
* both sides then see the same drain voltages, and the systematic offset stays near zero at any
* supply and temperature. That PMOS has a fifth of its former gm, so the compensation returns from
* the second stage's output to the output-side cascode's source (FB), which keeps the pole split
* without a large gm. Matching the outputs on the load side instead would need loads at the second
* stage's gm/ID of about 20, four times their share of the random offset at the same area.

* tail from the sink bias through a PMOS mirror, 0.31 uA: a tail taken from VG would run ahead of
* the sinks while their long gates charge, and the pair's drains would then sit at the tail voltage
XMTC TB VBN VSS VSS sg13_hv_nmos w=0.64u l=20u as=0.218p ad=0.218p ps=1.92u pd=1.92u
XMTD TB TB AVDD AVDD sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTAIL TL TB AVDD AVDD sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pair 512 um2 each for 0.2 mV of VT sigma; W/L 8 puts it deep in weak inversion (gm/ID 22)
* gate order: TAPB on the output side, so VG rises when TAPB rises
XMPA FA VBT TL TL sg13_hv_pmos w=64u l=8u as=21.76p ad=21.76p ps=128.68u pd=128.68u
XMPB FB TAPB TL TL sg13_hv_pmos w=64u l=8u as=21.76p ad=21.76p ps=128.68u pd=128.68u

* sinks at 1.25 times the tail on the same gate, so neither side of the pair can push more than its sink takes and
* the pair stays in saturation at any imbalance and any mirror current, the kick's included;
* gm/ID 4.3 and 324 um2 each, about 0.25 mV of input offset together; larger sinks charge their
* gate too slowly at wake-up
XMSA FA VBN VSS VSS sg13_hv_nmos w=3.6u l=90u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMSB FB VBN VSS VSS sg13_hv_nmos w=3.6u l=90u as=1.224p ad=1.224p ps=7.88u pd=7.88u
* sink bias: half a mirror unit into a diode at 0.8 of a sink's W/L; it, the tail copy and the second
* stage's sink are small to keep the gate node light, as their matching does not matter
XMBP VBN VG AVDD AVDD sg13_hv_pmos w=2.1u l=30u as=0.71p ad=0.71p ps=4.88u pd=4.88u
XMBD VBN VBN VSS VSS sg13_hv_nmos w=0.64u l=20u as=0.218p ad=0.218p ps=1.92u pd=1.92u

* cascodes on the pair's common source: each side of the pair then has VGS of a cascode across it,
* 0.4 to 0.7 V, and stays in saturation at any current; gates on the sinks' own bias let the fold
* nodes rise with the square root of the current and put the pair in triode at three times nominal
XMCA D TL FA VSS sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMCB OTA TL FB VSS sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* loads at gm/ID 4.7, 360 um2 each; VSG of 1.15 V at ss, -40 C leaves the cascodes 0.2 V at 1.8 V
XMLA DL D AVDD AVDD sg13_hv_pmos w=6u l=60u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMLB OL D AVDD AVDD sg13_hv_pmos w=6u l=60u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* second stage, 0.39 uA from a sink copy, so that its current and with it VSG of its PMOS do not
* follow AVDD: biased from the start-up's reference leg, it grew 3.5 times from 1.8 to 3.6 V, and
* while AVDD ramped the compensation carried the change of VSG into the first stage (0.9 % of
* VREF at 36 mV/us)
* PMOS at the loads' density (W/L 0.147 for 1.47 times their current, gm/ID about 5); at L 15u its
* VSG is 6 to 8 mV from a load's, where L 10u gave 16 to 19 mV
XM2P VGA OTA AVDD AVDD sg13_hv_pmos w=2.2u l=15u as=0.75p ad=0.75p ps=5.08u pd=5.08u
XM2N VGA VBN VSS VSS sg13_hv_nmos w=0.8u l=20u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* compensation into the output-side cascode's source; no right-half-plane zero, so no nulling
* resistor. Bottom plate on the driven VGA, so its capacitance to the substrate loads no fold node.
XCC FB VGA cap_cmim w={cc_um*1e-6} l={cc_um*1e-6}
* ramp twin: XCC joins an AVDD-referred node to a VSS-referred one and carries Cc dAVDD/dt, 80 nA
* at 33 mV/us, into FB. An equal MIM from AVDD into FA carries the same current into the other
* side, where the load mirror returns it to OTA, so the ramp is common mode for the first stage.
XCD FA AVDD cap_cmim w={cc_um*1e-6} l={cc_um*1e-6}

* ramp compensation: while AVDD ramps, the capacitance from the first stage's AVDD-referred nodes and
* from the core's devices to VSS-referred ones lifts VREF by about 3 mV at 33 mV/us (AC run of VREF
* against AVDD on the extracted core, 27 C, tt), which READY can catch on a 100 us supply ramp.
* C dAVDD/dt into B lowers VREF by 0.8 mV per 10 fF; 35 fF cancels it at tt. Its bottom plate is on AVDD,
* so that the plate's capacitance to the substrate does not load B.
XCB B AVDD cap_cmim w=2.4u l=9.6u

* power-on reset: a fast AVDD ramp holds the core in its power-down state for about a microsecond.
* VG is tied to the VSS-referred FB by the compensation, so after a 1 us ramp it lagged AVDD by 1.5 V
* with the first stage still dead, and VREF rose to 3.05 V. RN follows AVDD through a long PMOS, which
* draws nothing once RN is up. It lags 3 V at the end of a 1 us ramp at 3.3 V, and on a 100 us ramp it
* holds the reset until AVDD is about 1.2 to 1.3 V, where the core cannot run yet anyway.
XMRR RN VSS AVDD AVDD sg13_hv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCR RN VSS cap_cmim w=20u l=20u
* PDR = NAND(PDB, RN), PDBR its inverse. The sink bias stays on PD itself: through the reset VG is
* held at AVDD, so nothing charges VBN.
XMRA PDR PDB AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMRB PDR RN AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMRC PDR PDB RM VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMRD RM RN VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMRE PDBR PDR AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMRF PDBR PDR VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* power-down: mirror gates, tail bias and the first-stage output high, sink bias and load gate low
* The load gate is taken low because its diode then pulls it up fast at wake-up; from AVDD only the
* cascode's small current brought it down, over 10 us. XMSWL opens the diode meanwhile: with the
* gate low and the diode closed, XMLA drew 7.6 uA in power-down at 125 C, 3.6 V. At 1.8 V and ss it
* has 1 V of gate drive and drops under 10 mV at the load's 0.5 uA, which moves only XMLA's drain.
XMSWL D PDR DL AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* switch twin on the output side: at ss, -40 C and 1.8 V XMSWL has only 0.6 V of gate drive and
* took tens of mV from XMLA's drain alone, 0.13 nA of load imbalance (+33 uV)
XMSWO OTA PDR OL AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPDG VG PDBR AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDT VPT PDBR AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDD VPD PDBR AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDB TB PDBR AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDO OTA PDBR AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDN VBN PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDL D PDR VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* leakage twins, always off: at ff, 125 C and 3.6 V XMPDO leaks 0.11 nA into OTA and XMPDL 0.14 nA
* out of D, about 160 uV of offset; with D at OTA's voltage an equal device on the other node leaks
* the same. XMKHT stands for the start-up's 2/0.45 um hold switch on OTA (0.12 nA there).
XMPDOT D AVDD AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDLT OTA VSS VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKHT D AVDD AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.param r1f_um=350 lsb_um=5.1 r2top_um=827 r2bot_um=2481 cc_um=40
.ends bgr_core
