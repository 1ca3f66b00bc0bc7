* comparator: PMOS pair, Allstot hysteresis load, rail-to-rail output
.subckt comparator INP INN OUT VG PD AVDD VSS

* tail, 60 nA: a fourteenth of a mirror unit
XMT TS VG AVDD AVDD sg13_hv_pmos w=0.3u l=30u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMTS TL PD TS AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 40 um2 each for 1 mV of offset sigma, about 50 fF at INP
* bulk on the tail and W/L 0.4 keep the drains in saturation at 0.37 V, ff, 125 C
XM1 X INP TL TL sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 Y INN TL TL sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load: diodes and cross-coupled pair, gm/ID near 7 so their mismatch refers to the input at 0.4
* cross/diode current ratio 1.03 (L 40u against 41.2u) sets the hysteresis, 3 mV at tt
* narrow and long keeps the diode voltage low enough for the pair at 0.37 V, ff, 125 C
XM3 X X VSS VSS sg13_hv_nmos w=0.5u l=41.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 Y Y VSS VSS sg13_hv_nmos w=0.5u l=41.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM5 X Y VSS VSS sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 Y X VSS VSS sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output stage: Y diode copy against a mirrored X diode copy, both scaled from the tail
* the mirror gives 1.2 times, so Z stays high while X and Y are balanced after wake-up
* equal copies on X and Y keep their capacitance equal, so the wake-up follows the input
XM7 XD X VSS VSS sg13_hv_nmos w=0.3u l=60u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 Z Y VSS VSS sg13_hv_nmos w=0.3u l=60u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD XD XD AVDD AVDD sg13_hv_pmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPM Z XD AVDD AVDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Z moves over microseconds, so the first inverter is long to limit its crowbar
* and two more square the edge for the DVDD inverters of level_down
XMI1P N1 Z AVDD AVDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N N1 Z VSS VSS sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P N2 N1 AVDD AVDD sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2N N2 N1 VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP OUT N2 AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMON OUT N2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-down: Z high so OUT is low, X and Y low so the restart is symmetric
XMIP PDB PD AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN PDB PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZP Z PDB AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMXN X PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMYN Y PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends comparator
