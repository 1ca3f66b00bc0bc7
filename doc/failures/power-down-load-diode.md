# power-down: 7.6 uA through the OTA's load diode

What failed: `power_down` read 7,200 to 8,300 nA against 100 nA at every corner at 125 °C and 3.6 V (`pd`, CI run on 65f1265, extracted core), and 7,641 nA on the schematic at tt (`signoff sim pd --corner tt --schematic`). Before the folded-cascode rework it was 4 to 26 nA.

Cause, found by an operating point of the analog part in power-down at 125 °C, each cell on its own AVDD source: the core drew 7.63 uA and every other cell under 1 nA. The rework took the load gate D to VSS in power-down (XMPDL), so that the load diode pulls it up fast at wake-up. But D is also the drain of the diode-connected XMLA, so the switch held that PMOS on with 3.6 V of gate drive. A second, smaller fault showed on the way: the start-up's regulation node HN had no path in power-down (OTA high, NB low) and floated to 1.8 V in the transient, half-on in its inverter.

Fix: a PMOS switch XMSWL (4/0.45 um, gate PD) between XMLA's drain and D opens the diode in power-down, while D is still taken low; HN gets its own pull-down (XMHNPD). The same operating point then reads 0.88 nA in the core and 0.48 nA in the start-up.

Status: in `ip/bgr_core.spice` and `ip/startup.spice`, with the layout redrawn (XMSWL in the PMOS block). The power_down figures of the CI run on the fixed tree are in `doc/results.md`.
