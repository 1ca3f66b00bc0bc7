# wake_settled: the AVDD ramp case misses 0.2 % on the extracted core

What failed: with EN high and AVDD ramping from 0 to 3.3 V in 100 µs, READY rose at 85.5 µs with VREF 0.53 % above its value 100 µs later (`wake`, tt, extracted core, `signoff sim` on the working tree after 65f1265 with the power-down switch of `power-down-load-diode.md`). The schematic of the same tree read 0.194 % (`signoff sim wake --corner tt --schematic`), where the first cut of the folded-cascode OTA had read 0.09 %.

Cause, read from the waveform and the extracted netlist: VREF is not wrong at READY, it is wrong while AVDD moves. It sits 5.6 mV (extracted) and 2.3 mV (schematic) above its final value from 70 µs until the ramp ends at 101 µs, and falls within 4 µs after it, so the error follows dAVDD/dt (33 mV/µs), not AVDD. Every capacitance from an AVDD-referred node of the first stage to a VSS-referred one draws C dAVDD/dt, which the first stage must supply out of 0.155 µA a side; at its gm of about 4.6 µS, 1 fF is 7 µV of input offset, and the core multiplies the OTA's offset by about 13 onto VREF. The extracted core adds, among others, 18.5 fF from the first-stage output to PD, 11.3 fF from it to VSS, and 18.9 fF (OTA) and 18.6 fF (D) onto the fold node FB against 20.1 fF (D) onto FA.

Earlier repairs of the same row: the AVDD-referred first stage took the ramp error from 17 to 20 % to 0.09 % (`ramp-miller-feedthrough.md`), and the second stage's bias from a sink copy took it from 0.9 % to under 0.2 % at fast_hot (`ramp-second-stage-bias.md`). No repair has been tried yet against the extracted couplings. The ways open are a first stage with two to three times the current (gm), which costs quiescent current and phase margin, and a layout that runs PD and the fold nodes away from OTA and D, or balances what each side sees.

Status: unmet and listed in `signoff/pending` with the CI run's figures.
