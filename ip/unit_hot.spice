* unit_hot: sources the positive part of a*I_PTAT - b*I_CTAT into the RC node
.subckt unit_hot EN ENB VPT VG OUT AVDD VSS wt=1u lt=16u wp=1u lp=16u
* the remainder is formed at a quarter scale: (a+b)/4 of I_PTAT sunk, b/4 of I_total sourced
* wt, wp against the core's 8u/16u mirror unit and VPT diode set a and b
XMT NT VPT AVDD AVDD sg13_hv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XST ND ENB NT AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND ND ND VSS VSS sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNM X ND VSS VSS sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP NP VG AVDD AVDD sg13_hv_pmos w={wt} l={lt} as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)}
XSP X ENB NP AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* deficit at X is supplied by the diode and copied four times into OUT
XMPD X X AVDD AVDD sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPO NO X AVDD AVDD sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSO OUT ENB NO AVDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* disabled: diode gate to AVDD
XOFF X EN AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOFFD ND ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends unit_hot
