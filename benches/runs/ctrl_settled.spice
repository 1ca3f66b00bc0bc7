* ctrl_settled: the controller as it stands once settled, for the benches that run the analog part
* without the controller's RTL (tc, spread, line). kapseg/bench.py writes the top level as
* kapseg_settled, whose controller instance is this subcircuit: the comparators' word reaches the units
* through level_down, these kit cells on DVDD and level_up, as the controller sets them once it has
* settled. CLK carries no clock: the units follow the word once CLK has risen, as at the end of the
* controller's hold-off, and all are off while it is low. READY follows core_ok.
.subckt ctrl_settled CLK EN CORE_OK C1 C2 C3 C4 C5 C6 U1 U2 U3 U4 U5 U6 READY DVDD VSS
* cold units follow C1..C3, hot units follow not C4..C6, once CLK has risen
XW1 U1 C1 CLK DVDD VSS sg13g2_and2_1
XW2 U2 C2 CLK DVDD VSS sg13g2_and2_1
XW3 U3 C3 CLK DVDD VSS sg13g2_and2_1
XW4 U4 C4 CLK DVDD VSS sg13g2_nor2b_1
XW5 U5 C5 CLK DVDD VSS sg13g2_nor2b_1
XW6 U6 C6 CLK DVDD VSS sg13g2_nor2b_1
XWR READY CORE_OK DVDD VSS sg13g2_buf_1
.ends ctrl_settled
