# bgr_core: VREF 17 % high while AVDD ramps, so READY rises on a wrong VREF

What failed: in the `wake` case with a 100 µs AVDD ramp and EN already high (signoff sim, tt, schematic), `core_ok` rose at AVDD of about 1.8 V and READY at 88.5 µs, while the ramp still ran. VREF sat at 1.173 V for the whole ramp and fell to 1.001 V within 10 µs of its end. The error at READY was 17 %, against 0.2 % for wake_settled.

Where: `benches/runs/wake_ramp.sp` through `kapseg/bench.py wake`. The same figures come from a deck of the analog part alone on the same ramp (12 s a run), which we used for the attempts below.

Cause: the Miller capacitor (2.4 pF) joins the second-stage output, which sits about 1 V below AVDD, to the first-stage output, which sits about 0.55 V above VSS. While AVDD rises at 33 mV/µs it carries Cc·dAVDD/dt, about 80 nA, into the first-stage output, and the first stage can only absorb it with an input offset of I/gm1, about 16 mV. The core turns that into 0.17 V at VREF. Note that Cc/gm1 is fixed by the unity-gain frequency, so the error depends on the ramp rate alone: about 0.5 % per mV/µs. A 10 ms ramp to 1.8 V gives about 0.1 %.

Attempts, each on the analog deck at tt:

| Attempt | What it did | Result |
|---|---|---|
| 1 | a second 2.4 pF MIM from AVDD into the first stage's mirror diode, so the mirror sinks the same ramp current | loop at tt fell from 60° and 25 dB to 40° and 8 dB, because the capacitor puts a pole on the mirror node; rejected |
| 2 | the same capacitor into a separate NMOS diode mirrored onto the first-stage output (no standing current) | VREF 1.004 V during the ramp (error 0.28 %), but the diode node discharges as 1/t after the ramp ends, leaving VREF 0.57 % low 39 µs later |
| 3 | the separate mirror biased at 12 nA from VG, with an equal VG copy into the first-stage output | VREF 1.0018 V during the ramp (error 0.03 %), but the 24 µs time constant of the biased diode left VREF 7 % low 9 µs after the ramp's end; at 80 nA of bias the core locked at VREF 1.79 V |

Fix: the OTA was reworked into a PMOS-input folded cascode whose output sits at AVDD − VSG of a PMOS common-source second stage, so the Miller capacitor joins two AVDD-referred nodes. The error that was left after the rework, and its two causes, are in `ramp-second-stage-bias.md`.
