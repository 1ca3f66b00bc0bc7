OTA and core small-signal values for the pole table: core with start-up and ladder, units off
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

* one rppd strip of 100 um at 1 uA, for the sheet resistance at this crossing
XRS RS 0 0 rppd w=0.5u l=100u
IRS 0 RS 1u

.control
save v(VG) v(OTA) v(VBT) v(xcore.A) v(xcore.B) v(xcore.E2) v(xcore.TAPB) v(xcore.D) v(RS)
+ @n.xcore.xm1.nsg13_hv_pmos[ids] @n.xcore.xm2.nsg13_hv_pmos[ids]
+ @n.xcore.xm1.nsg13_hv_pmos[gm] @n.xcore.xm1.nsg13_hv_pmos[cgg]
+ @n.xcore.xm2p.nsg13_hv_pmos[ids] @n.xcore.xm2p.nsg13_hv_pmos[gm] @n.xcore.xm2p.nsg13_hv_pmos[gds]
+ @n.xcore.xm2p.nsg13_hv_pmos[cgg] @n.xcore.xm2p.nsg13_hv_pmos[cjd] @n.xcore.xm2n.nsg13_hv_nmos[gds] @n.xcore.xm2n.nsg13_hv_nmos[cjd]
+ @n.xcore.xmpa.nsg13_hv_pmos[ids] @n.xcore.xmpa.nsg13_hv_pmos[gm] @n.xcore.xmpa.nsg13_hv_pmos[cgg] @n.xcore.xmpa.nsg13_hv_pmos[cjd]
+ @n.xcore.xmla.nsg13_hv_pmos[ids] @n.xcore.xmla.nsg13_hv_pmos[gm] @n.xcore.xmla.nsg13_hv_pmos[cgg] @n.xcore.xmla.nsg13_hv_pmos[cjd]
+ @n.xcore.xmcb.nsg13_hv_nmos[gm] @n.xcore.xmcb.nsg13_hv_nmos[cgs] @n.xcore.xmcb.nsg13_hv_nmos[cjs] @n.xcore.xmcb.nsg13_hv_nmos[cjd]
+ @n.xcore.xmca.nsg13_hv_nmos[gm] @n.xcore.xmsb.nsg13_hv_nmos[cjd]
+ @n.xcore.xmbp.nsg13_hv_pmos[cgg] @n.xcore.xmvc.nsg13_hv_pmos[cgg] @n.xcore.xm2n.nsg13_hv_nmos[cgd]
+ @n.xsu.xmsg.nsg13_hv_pmos[cgg] @n.xsu.xmky1.nsg13_hv_pmos[cgg] @n.xsu.xrt.nsg13_hv_pmos[cgg] @n.xsu.xmcl.nsg13_hv_pmos[cgg]
+ @n.xsu.xmnx.nsg13_hv_pmos[cgg] @n.xsu.xrp.nsg13_hv_pmos[cgg]
tran 20n 100u
* last sample only: the script takes the settled values
set wr_vecnames
set wr_singlescale
wrdata ota_poles.txt v(VG) v(OTA) v(VBT) v(xcore.A) v(xcore.B) v(xcore.E2) v(xcore.TAPB) v(xcore.D) v(RS) @n.xcore.xm1.nsg13_hv_pmos[ids] @n.xcore.xm2.nsg13_hv_pmos[ids] @n.xcore.xm1.nsg13_hv_pmos[gm] @n.xcore.xm1.nsg13_hv_pmos[cgg] @n.xcore.xm2p.nsg13_hv_pmos[ids] @n.xcore.xm2p.nsg13_hv_pmos[gm] @n.xcore.xm2p.nsg13_hv_pmos[gds] @n.xcore.xm2p.nsg13_hv_pmos[cgg] @n.xcore.xm2p.nsg13_hv_pmos[cjd] @n.xcore.xm2n.nsg13_hv_nmos[gds] @n.xcore.xm2n.nsg13_hv_nmos[cjd] @n.xcore.xmpa.nsg13_hv_pmos[ids] @n.xcore.xmpa.nsg13_hv_pmos[gm] @n.xcore.xmpa.nsg13_hv_pmos[cgg] @n.xcore.xmpa.nsg13_hv_pmos[cjd] @n.xcore.xmla.nsg13_hv_pmos[ids] @n.xcore.xmla.nsg13_hv_pmos[gm] @n.xcore.xmla.nsg13_hv_pmos[cgg] @n.xcore.xmla.nsg13_hv_pmos[cjd] @n.xcore.xmcb.nsg13_hv_nmos[gm] @n.xcore.xmcb.nsg13_hv_nmos[cgs] @n.xcore.xmcb.nsg13_hv_nmos[cjs] @n.xcore.xmcb.nsg13_hv_nmos[cjd] @n.xcore.xmca.nsg13_hv_nmos[gm] @n.xcore.xmsb.nsg13_hv_nmos[cjd] @n.xcore.xmbp.nsg13_hv_pmos[cgg] @n.xcore.xmvc.nsg13_hv_pmos[cgg] @n.xcore.xm2n.nsg13_hv_nmos[cgd] @n.xsu.xmsg.nsg13_hv_pmos[cgg] @n.xsu.xmky1.nsg13_hv_pmos[cgg] @n.xsu.xrt.nsg13_hv_pmos[cgg] @n.xsu.xmcl.nsg13_hv_pmos[cgg] @n.xsu.xmnx.nsg13_hv_pmos[cgg] @n.xsu.xrp.nsg13_hv_pmos[cgg]
.endc
.end
