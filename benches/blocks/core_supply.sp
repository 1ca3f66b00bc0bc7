Core supply sweep point: core with start-up and ladder, units off; settled node voltages, branch currents and
* drain-to-bulk currents (junction and impact ionisation) of the core's MOS at one supply
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
Vavdd AVDD 0 PWL(0 0 1u {vdd})
Vpd PDS 0 PWL(0 {vdd} 2u {vdd} 2.2u 0)
Rpd PDS PD 1k
Bpdb PDB 0 V=v(AVDD)-v(PD)
Vt0 TRIM_H0 0 0
Vt1 TRIM_H1 0 0
Vt2 TRIM_H2 0 0
Vt3 TRIM_H3 0 {vdd}
Xcore VREF VG VG VPT VPD VCAS VBT OTA VBN TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 PD PDB AVDD 0 bgr_core
Xsu VG VPD VCAS OTA VBN VBT VREF CORE_OK PD PDB AVDD 0 startup
Xlad VREF T1 T2 T3 T4 T5 T6 VRC 0 ladder
Cload VREF 0 2p
.control
save v(VREF) v(VBT) v(xcore.TAPB) v(xcore.A) v(xcore.B) v(xcore.D) v(OTA) v(VG) v(xcore.E2) v(xcore.FA) v(xcore.FB) @n.xcore.xm1.nsg13_hv_pmos[ids] @n.xcore.xm1.nsg13_hv_pmos[idb] @n.xcore.xm2.nsg13_hv_pmos[ids] @n.xcore.xm2.nsg13_hv_pmos[idb] @n.xcore.xm3a.nsg13_hv_pmos[ids] @n.xcore.xm3a.nsg13_hv_pmos[idb] @n.xcore.xm3b.nsg13_hv_pmos[ids] @n.xcore.xm3b.nsg13_hv_pmos[idb] @n.xcore.xmla.nsg13_hv_pmos[ids] @n.xcore.xmla.nsg13_hv_pmos[idb] @n.xcore.xmlb.nsg13_hv_pmos[ids] @n.xcore.xmlb.nsg13_hv_pmos[idb] @n.xcore.xmpa.nsg13_hv_pmos[ids] @n.xcore.xmpa.nsg13_hv_pmos[idb] @n.xcore.xmpb.nsg13_hv_pmos[ids] @n.xcore.xmpb.nsg13_hv_pmos[idb] @n.xcore.xm2p.nsg13_hv_pmos[ids] @n.xcore.xm2p.nsg13_hv_pmos[idb] @n.xcore.xmca.nsg13_hv_nmos[ids] @n.xcore.xmca.nsg13_hv_nmos[idb] @n.xcore.xmca.nsg13_hv_nmos[iavl] @n.xcore.xmcb.nsg13_hv_nmos[ids] @n.xcore.xmcb.nsg13_hv_nmos[idb] @n.xcore.xmcb.nsg13_hv_nmos[iavl] @n.xcore.xmsa.nsg13_hv_nmos[ids] @n.xcore.xmsa.nsg13_hv_nmos[idb] @n.xcore.xmsa.nsg13_hv_nmos[iavl] @n.xcore.xmsb.nsg13_hv_nmos[ids] @n.xcore.xmsb.nsg13_hv_nmos[idb] @n.xcore.xmsb.nsg13_hv_nmos[iavl] @n.xcore.xm2n.nsg13_hv_nmos[ids] @n.xcore.xm2n.nsg13_hv_nmos[idb] @n.xcore.xm2n.nsg13_hv_nmos[iavl] @n.xcore.xmc3.nsg13_hv_nmos[ids] @n.xcore.xmc3.nsg13_hv_nmos[idb] @n.xcore.xmc3.nsg13_hv_nmos[iavl] @n.xcore.xmc4.nsg13_hv_nmos[ids] @n.xcore.xmc4.nsg13_hv_nmos[idb] @n.xcore.xmc4.nsg13_hv_nmos[iavl] @n.xcore.xmt3.nsg13_hv_nmos[ids] @n.xcore.xmt3.nsg13_hv_nmos[idb] @n.xcore.xmt3.nsg13_hv_nmos[iavl] @n.xcore.xmt2.nsg13_hv_nmos[ids] @n.xcore.xmt2.nsg13_hv_nmos[idb] @n.xcore.xmt2.nsg13_hv_nmos[iavl] @n.xcore.xmt1.nsg13_hv_nmos[ids] @n.xcore.xmt1.nsg13_hv_nmos[idb] @n.xcore.xmt1.nsg13_hv_nmos[iavl] @n.xcore.xmt0.nsg13_hv_nmos[ids] @n.xcore.xmt0.nsg13_hv_nmos[idb] @n.xcore.xmt0.nsg13_hv_nmos[iavl]
tran 20n 100u
set wr_vecnames
set wr_singlescale
* last sample only: scripts/core_supply.py takes the settled values
wrdata core_supply.txt v(VREF) v(VBT) v(xcore.TAPB) v(xcore.A) v(xcore.B) v(xcore.D) v(OTA) v(VG) v(xcore.E2) v(xcore.FA) v(xcore.FB) @n.xcore.xm1.nsg13_hv_pmos[ids] @n.xcore.xm1.nsg13_hv_pmos[idb] @n.xcore.xm2.nsg13_hv_pmos[ids] @n.xcore.xm2.nsg13_hv_pmos[idb] @n.xcore.xm3a.nsg13_hv_pmos[ids] @n.xcore.xm3a.nsg13_hv_pmos[idb] @n.xcore.xm3b.nsg13_hv_pmos[ids] @n.xcore.xm3b.nsg13_hv_pmos[idb] @n.xcore.xmla.nsg13_hv_pmos[ids] @n.xcore.xmla.nsg13_hv_pmos[idb] @n.xcore.xmlb.nsg13_hv_pmos[ids] @n.xcore.xmlb.nsg13_hv_pmos[idb] @n.xcore.xmpa.nsg13_hv_pmos[ids] @n.xcore.xmpa.nsg13_hv_pmos[idb] @n.xcore.xmpb.nsg13_hv_pmos[ids] @n.xcore.xmpb.nsg13_hv_pmos[idb] @n.xcore.xm2p.nsg13_hv_pmos[ids] @n.xcore.xm2p.nsg13_hv_pmos[idb] @n.xcore.xmca.nsg13_hv_nmos[ids] @n.xcore.xmca.nsg13_hv_nmos[idb] @n.xcore.xmca.nsg13_hv_nmos[iavl] @n.xcore.xmcb.nsg13_hv_nmos[ids] @n.xcore.xmcb.nsg13_hv_nmos[idb] @n.xcore.xmcb.nsg13_hv_nmos[iavl] @n.xcore.xmsa.nsg13_hv_nmos[ids] @n.xcore.xmsa.nsg13_hv_nmos[idb] @n.xcore.xmsa.nsg13_hv_nmos[iavl] @n.xcore.xmsb.nsg13_hv_nmos[ids] @n.xcore.xmsb.nsg13_hv_nmos[idb] @n.xcore.xmsb.nsg13_hv_nmos[iavl] @n.xcore.xm2n.nsg13_hv_nmos[ids] @n.xcore.xm2n.nsg13_hv_nmos[idb] @n.xcore.xm2n.nsg13_hv_nmos[iavl] @n.xcore.xmc3.nsg13_hv_nmos[ids] @n.xcore.xmc3.nsg13_hv_nmos[idb] @n.xcore.xmc3.nsg13_hv_nmos[iavl] @n.xcore.xmc4.nsg13_hv_nmos[ids] @n.xcore.xmc4.nsg13_hv_nmos[idb] @n.xcore.xmc4.nsg13_hv_nmos[iavl] @n.xcore.xmt3.nsg13_hv_nmos[ids] @n.xcore.xmt3.nsg13_hv_nmos[idb] @n.xcore.xmt3.nsg13_hv_nmos[iavl] @n.xcore.xmt2.nsg13_hv_nmos[ids] @n.xcore.xmt2.nsg13_hv_nmos[idb] @n.xcore.xmt2.nsg13_hv_nmos[iavl] @n.xcore.xmt1.nsg13_hv_nmos[ids] @n.xcore.xmt1.nsg13_hv_nmos[idb] @n.xcore.xmt1.nsg13_hv_nmos[iavl] @n.xcore.xmt0.nsg13_hv_nmos[ids] @n.xcore.xmt0.nsg13_hv_nmos[idb] @n.xcore.xmt0.nsg13_hv_nmos[iavl]
meas tran vref_v avg v(VREF) from=90u to=100u
.endc
.end
