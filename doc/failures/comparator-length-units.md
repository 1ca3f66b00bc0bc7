# comparator: device lengths in metres from a parameter

What failed: in the first netlist the load carried no current, so X, Y and the tail all sat at AVDD and OUT never rose.

Where: bench `comparator`, crossing tt.

Cause: the load lengths were written `l={ld_um}u` with `.param ld_um=41.2`. ngspice evaluates the braces to 41.2 and drops the `u`, so the devices were 41.2 m long. The same form applied to `rppd` with 100 gives 51 GΩ instead of 51 kΩ.

Fix: lengths written as plain numbers (`l=41.2u`). Where a parameter is needed, `l={ld_um*1u}` gives the intended value.
