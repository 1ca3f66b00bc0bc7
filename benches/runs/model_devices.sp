Kapseg model fit: the correction resistor RC over temperature
* 1 uA into the ladder's top: the RC node then sits at RC times 1 uA. Resistors alone, whose DC points
* hold over the whole sweep.
Iin 0 TOP 1u
XLAD TOP T1 T2 T3 T4 T5 T6 VRC 0 ladder
.control
dc temp -40 125 5
wrdata WRDATA_FILE v(VRC)
rusage all
.endc
.end
