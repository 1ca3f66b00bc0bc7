* level_down: AVDD to DVDD level shifter, two inverters on DVDD
.subckt level_down IN OUT DVDD VSS

* IN above DVDD only turns the PMOS further off
XM1P MID IN DVDD DVDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1N MID IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XM2P OUT MID DVDD DVDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2N OUT MID VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends level_down
