* startup: core detector, output-headroom check, kick and core_ok
.subckt startup VG VPD VCAS IOUT CORE_OK PD PDB AVDD VSS

* starved leg: switch, two PMOS diodes and an NMOS diode in series
* 5 nA at 3.3 V and near zero at 1.8 V, where K simply starts low with the supply
XMPS NS PD AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMPSD1 NS2 NS2 NS AVDD sg13_hv_pmos w=0.3u l=300u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMPSD2 NB NB NS2 AVDD sg13_hv_pmos w=0.3u l=300u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMNSD NB NB VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSS K NB VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* detector: I_PTAT/4 from VPD against I_total/32 from VG
* K rises once Q1 carries its share, which is near nominal current whatever the supply
XMSP K VPD AVDD AVDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSG ND VG AVDD AVDD sg13_hv_pmos w=0.5u l=32u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND ND ND VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN K ND VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKPD K PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* headroom: conducts only when IOUT climbs to VG + |VT|, where the output mirror leaves saturation
* it trips about 0.15 V inside saturation because it turns on in weak inversion first
XMPX HD VG IOUT IOUT sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSH HD NB VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMHPD HD PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* K buffer, long channels keep the crowbar small while K moves
XMI1P KB K AVDD AVDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI1N KB K VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI2P HDB HD AVDD AVDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI2N HDB HD VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI3P HDD HDB AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI3N HDD HDB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* seed: a bounded sink on VG while K is low, which breaks the zero-current state
* about 0.1 uA at 1.8 V and 1 uA at 3.6 V; the kick above carries the core from there
XMG1P KG1 K AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMG2P KG PD KG1 AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMG1N KG K VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG2N KG PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMSEED VG KG VSS VSS sg13_hv_nmos w=0.3u l=200u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* the cascode bias of Q3 and Q4 charges at 12 nA and would hold the detector off for 3 us,
* so the seed also lifts it; the diode stack below it limits it to about 1.4 V
XMKI KGB KG AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMKIN KGB KG VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMVB VCAS KGB AVDD AVDD sg13_hv_pmos w=0.3u l=300u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* core_ok = NOR(KB, HDD, PD), buffered
XMO1P O1 KB AVDD AVDD sg13_hv_pmos w=0.9u l=0.45u as=0.31p ad=0.31p ps=2.48u pd=2.48u
XMO2P O2 HDD O1 AVDD sg13_hv_pmos w=0.9u l=0.45u as=0.31p ad=0.31p ps=2.48u pd=2.48u
XMO3P OKB PD O2 AVDD sg13_hv_pmos w=0.9u l=0.45u as=0.31p ad=0.31p ps=2.48u pd=2.48u
XMO1N OKB KB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMO2N OKB HDD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMO3N OKB PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMO4P O4 OKB AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMO4N O4 OKB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMO5P CORE_OK O4 AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMO5N CORE_OK O4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends startup
