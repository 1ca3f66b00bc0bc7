* level_up: DVDD to AVDD level shifter, latch with buffered outputs
.subckt level_up IN OUT OUTB DVDD AVDD VSS

* input complement on DVDD, drives the 3 um pull-down
XMIP INB IN DVDD DVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN INB IN VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* pull-downs, 27 times the latch PMOS in squares, so DVDD 1.08 V beats AVDD 3.6 V
XMN1 A IN VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 B INB VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* weak cross-coupled PMOS
XMP1 A B AVDD AVDD sg13_hv_pmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 B A AVDD AVDD sg13_hv_pmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters, small to keep the leakage down
XMO1P OUT A AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1N OUT A VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2P OUTB B AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO2N OUTB B VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends level_up
