# bgr_core: the OTA's systematic offset at 125 °C and at 1.8 V once its outputs were matched

What failed: with the second stage's PMOS at the loads' density, so that D and OTA sit within 50 mV of each other, the offset bench (`benches/blocks/ota_offset.sp` through `scripts/ota_offset.py`, schematic) still read +58 to +169 µV at 125 °C at every crossing and +25 to +33 µV at 1.8 V and −40 °C, against 50 µV.

Cause, run down by the branch currents of a copy of the deck (fast_hot at 3.6 V and 125 °C, slow_cold at 1.8 V and −40 °C):
- At 125 °C the off power-down switches leak. XMPDO (1/0.45 µm PMOS from AVDD) put 0.11 nA into OTA and XMPDL (1/0.45 µm NMOS to VSS) took 0.14 nA out of D, and the start-up's 2/0.45 µm OTA hold switch XMKH put in another 0.12 nA. The output-side cascode then carried 0.4 nA more than the diode side, which the pair made up with 0.48 nA of imbalance, +169 µV at ff.
- At 1.8 V and −40 °C the load diode's switch XMSWL has only 0.6 V of gate drive, so XMLA's drain sat tens of mV below D while XMLB's drain was OTA itself. The loads then differed by 0.13 nA, +33 µV.

Fix: always-off twins of XMPDO, XMPDL and XMKH on the other output node (XMPDOT and XMKHT on D, XMPDLT on OTA), which leak the same now that D and OTA sit at the same voltage, and a twin of XMSWL in series with XMLB (XMSWO). The 18 points of the offset bench then read −7.2 to +26.8 µV.

Status: in `ip/bgr_core.spice`, drawn. XMKHT copies a device of the start-up block; if the start-up's hold on OTA changes, its twin must change with it.
