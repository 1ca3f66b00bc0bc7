* dvdd_sense: forces PD while DVDD is absent
.subckt dvdd_sense DVDD ENB PD PDB AVDD VSS

* starved pull-up, about 10 nA at 3.3 to 3.6 V with DVDD present
* gate on DVDD, so it is weakest while DVDD is up and strong once DVDD is gone
XMS S DVDD AVDD AVDD sg13_hv_pmos w=0.15u l=600u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* DVDD present pulls S low, long so S flips with DVDD between 0.3 and 0.8 V
XMN S DVDD VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hysteresis, a second pull-down only while S is low
XMF1 S SB F VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF2 F DVDD VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* S buffer, long channels limit the crowbar while S moves
XMI1P SB S AVDD AVDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1N SB S VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P SD SB AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2N SD SB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PN = NOR(ENB, SD)
XMG1P G1 ENB AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG2P PN SD G1 AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG1N PN ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG2N PN SD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* outputs
XMO1P PD PN AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO1N PD PN VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO2P PDB PD AVDD AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2N PDB PD VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends dvdd_sense
