* startup: core detector, output-headroom check, kick and core_ok
.subckt startup VG VPD VCAS OTA VBN VBT IOUT CORE_OK PD PDB AVDD VSS

* reference leg: rhigh 8 Mohm into an NMOS diode, 0.1 uA at 1.8 V to 0.35 uA at 3.6 V
* it holds K low while the core is at zero current; a leg of stacked diodes starved to zero
* at 1.8 V, ss, -40 C and left K floating high, so the kick never fired
XMPS NS PD AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XRS NS NB VSS rhigh w=0.5u l=3000u
XMNSD NB NB VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a quarter of the leg: the Q1 copy overcomes it at under half its nominal current at every corner
XMSS K NB VSS VSS sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* detector: the Q1 copy from VPD against I_total/32 from VG
* K rises once Q1 carries 3 % of its branch; nominal is 30 % at -40 C to 58 % at 125 C
* a threshold at 12 % re-fired the kick during the undershoot after it and the core relaxed
XMSP K VPD AVDD AVDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSG ND VG AVDD AVDD sg13_hv_pmos w=0.5u l=32u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND ND ND VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN K ND VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKPD K PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* the reference leg's diode and the cascode bias go to VSS in power-down, as they are at the first
* start: left to leak down they were still up after 20 us, and the second start kicked earlier and
* overshot to 1.5 V against 1.3 V
XMNBPD NB PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMVCPD VCAS PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* headroom: conducts only when IOUT climbs to VG + |VT|, where the output mirror leaves saturation
* it trips inside saturation because it turns on in weak inversion first; at 8/1 um against an
* 80 um sink it released core_ok at AVDD 1.63 V at ff, 125 C with VREF still 0.3 % low, so the
* device was made wider and the sink three times weaker. With the mirror at gm/ID 4, VG sits about
* 0.2 V lower, and at 16/1 um the check held core_ok low at ff, 125 C, 1.8 V with the mirror saturated
* (VG 0.38 V below IOUT); at 0.5/8 um, 64 times weaker, it passes there and still trips first in
* weak inversion
XMPX HD VG IOUT IOUT sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSH HD NB VSS VSS sg13_hv_nmos w=0.3u l=240u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMHPD HD PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* regulation: in steady state the second stage's PMOS carries exactly its sink's current, so a copy
* at an eighth of it conducts whenever the loop holds VG. When the loop runs out of supply, or the
* kick holds OTA high, the copy is off and HN falls. On a 10 ms AVDD ramp at 125 C, K and the output
* check alone let core_ok rise at AVDD 0.66 V with VREF at 0.30 V.
XMNX HN OTA AVDD AVDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak pull-down, 5 to 17 nA
XMNU HN NB VSS VSS sg13_hv_nmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* HN goes to VSS in power-down, where OTA is at AVDD and NB at VSS leave it floating: it settled
* at 1.8 V and its inverter drew 7.6 uA at 125 C, 3.6 V
XMHNPD HN PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI4P HNB HN AVDD AVDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI4N HNB HN VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* floor under the OTA's bias until core_ok: a tenth of a reference leg, 10 to 35 nA, into its sink
* bias, so that the OTA is never starved while the core current is still low. Its own bias is a
* copy of VG, and after the kick the loop otherwise crawled up for 20 us at 125 C with VREF at 0.6 V.
* core_ok removes it, so that the OTA's currents do not follow AVDD in use. A third of a leg lifted
* VBN 6 % above its value until core_ok at 3.6 V, and VREF rose to 1.086 V after a 1 us AVDD ramp.
XMFN FP NB VSS VSS sg13_hv_nmos w=0.3u l=30u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMFP FP FP AVDD AVDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFO FO FP AVDD AVDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFS VBN CORE_OK FO AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFPD FP PDB AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* K buffer, long channels keep the crowbar small while K moves
XMI1P KB K AVDD AVDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI1N KB K VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI2P HDB HD AVDD AVDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI2N HDB HD VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI3P HDD HDB AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI3N HDD HDB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* kick: while K is low, a reference leg plus twenty times the amount by which one exceeds a copy of
* half a mirror unit, sunk from VG. It starts at 2 uA (1.8 V) to 7 uA (3.6 V), and its large part fades
* out as the mirror reaches 32 % (1.8 V) to 113 % (3.6 V) of its nominal current, because the detector
* sees the core through node A and lags: a kick that stayed whole until K rose took VG 0.25 V past
* its operating point at 3.3 V. The small part carries the core on to the detector's threshold.
* OTA is held meanwhile by a wide PMOS diode a little above where the second stage's PMOS conducts.
* Left free, the Miller capacitor drags OTA down with VG and that PMOS takes the kick's current;
* held at AVDD, the first stage needed 4 us to slew it back.
XMG1P KG1 K AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMG2P KG PD KG1 AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMG1N KG K VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG2N KG PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* the cascode bias of Q3 and Q4 charges at 80 nA and would hold the detector off for microseconds,
* so the kick also feeds it; the diode below it limits it to about 1.5 V
XMKI KGB KG AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMKIN KGB KG VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMVB VCAS KHD AVDD AVDD sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKSW KS KG VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKN VG KX KS VSS sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMKXD KX KX KHS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKXR KX KHD AVDD AVDD sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKC VG NB KS VSS sg13_hv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMKY1 KY VG AVDD AVDD sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKY2 KY KY KHS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKY3 KX KY KHS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* kick reference: half a reference leg, 50 to 175 nA, while K is low
XMKHS KHS KG VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKHN KHD NB KHS VSS sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKHD KHD KHD AVDD AVDD sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKVN KV NB KHS VSS sg13_hv_nmos w=1.2u l=10u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMKV KV KV AVDD AVDD sg13_hv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMKH OTA KGB KV AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the OTA's sink bias also gets two such currents, so that its long gates do not charge far behind
* the core current. Eight took VBN to 1.26 V against 1.09 V settled by the kick's end at 3.3 V, and the
* second stage's sink then ran VG past its operating point (VREF 1.24 V)
XMKB VBN KHD AVDD AVDD sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* when the kick ends, the copies' gate is taken to AVDD so that no current fades into VCAS or VBN
XMKHR KHD KG AVDD AVDD sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* handover clamp: from the kick's end until core_ok, OTA is kept within a PMOS threshold of VG. The
* first stage slews OTA at about 0.1 V/us through the Miller capacitor, and the kick leaves it up to
* 0.8 V above VG, so without the clamp the second stage stayed off for 3 to 4 us while its sink ran VG
* past its operating point. In regulation OTA sits 0.27 to 0.33 V above VG, below the clamp's
* threshold, and core_ok opens the clamp so that its leakage adds no offset.
XMCS1 CL1 KG OTA AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCS2 CL CORE_OK CL1 AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCL VG VG CL AVDD sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* first-stage headroom: the OTA's load-side cascode needs its drain D, AVDD less a load's VSG, above
* its source FA, which sits within 20 mV of VBT at every corner. On a 10 ms AVDD ramp at 125 C the
* other checks passed at AVDD 0.78 V (ff) and 0.9 V (tt), where D = FA and the first stage had no
* gain, so core_ok rose with VREF at 0.3 V. A replica of half the first stage (100 nA at 27 C)
* rebuilds FA and compares AVDD less a load's VSG with it. Its FR was within 13 mV of FA at 40 us of
* core_start.sp (ss 1.8 V -40 C, tt 3.3 V 27 C, ff 3.6 V 125 C, schematic).
* tail replica from VG, 5 nA; pair replica on VBT at the pair's density gives TR, about TL
XRT TR VG AVDD AVDD sg13_hv_pmos w=0.3u l=72u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XRP VSS VBT TR TR sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode replica on TR gives FR, about FA; sink replica at the real sinks' density, on their bias
XRC AVDD TR FR VSS sg13_hv_nmos w=4.2u l=2u as=1.43p ad=1.43p ps=8.88u pd=8.88u
XRS FR VBN VSS VSS sg13_hv_nmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* detection: a PMOS from AVDD with its gate on FR, at 1.2 times a load's current density, against
* the sink replica's current: HR rises once D would clear FA by a few tens of mV (49 mV, at AVDD
* 1.42 V, ss, 125 C, in a form with half these currents); at ss, -40 C and 1.8 V the real D clears FA
* by 99 mV. The replica's sinks add 36 um2 to the 690 um2 of gate on the sinks' bias: with 108 um2
* the loop's phase margin at slow_cold was 59.4 deg, with 36 um2 61.0, and 62.3 without the replica
XRQ HR FR AVDD AVDD sg13_hv_pmos w=1u l=59u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRR HR VBN VSS VSS sg13_hv_nmos w=0.3u l=60u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* in power-down TR and FR go to VSS, where the next start expects them: FR left at AVDD took 25 us
* to fall through the sink replica at 3.6 V and held core_ok back. HR is left to XRQ, which holds it
* at AVDD while FR is low: pulled to VSS as well, it drew 1.3 to 1.5 uA through XRQ in power-down
* (row power_down, fast_hot, 3.6 V, 125 C). PD itself holds core_ok low there.
XRTPD TR PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XRFPD FR PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI5P HRB HR AVDD AVDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMI5N HRB HR VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* core_ok = NOR(KB, HDD, PD, HNB, HRB), buffered
XMO6P O6 HRB AVDD AVDD sg13_hv_pmos w=1.2u l=0.45u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMO6N OKB HRB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMO0P O0 HNB O6 AVDD sg13_hv_pmos w=1.2u l=0.45u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMO0N OKB HNB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMO1P O1 KB O0 AVDD sg13_hv_pmos w=0.9u l=0.45u as=0.31p ad=0.31p ps=2.48u pd=2.48u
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
