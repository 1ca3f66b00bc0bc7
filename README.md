# Kapseg

Kapseg is a duty-cycled 1.000 V voltage reference hard macro for IHP SG13G2, for a biopotential ADC and its LDOs on a wearable chip that sleeps between bursts. A current-mode bandgap core drives a resistor ladder whose top is VREF. Six hysteretic comparators find which of seven temperature segments the die is in, and PMOS correction units add a PTAT-minus-CTAT current at the ladder's bottom in the outer segments, so VREF bends back without steps (segmented curvature compensation). A small SystemVerilog controller on the 1.2 V supply sequences the wake-up and raises READY. Power-down and a 4-bit PTAT trim are pins.

```
 AVDD ─┬──────────────────────────────┬─────────────────────────┐
    startup ◄─ core ─── bgr_core (npn 8:64, R1 + trim, R2 taps, ──IOUT──► ladder (6 taps, RC) ──► VREF
       │       currents  mirror, two-stage Miller OTA)                 ▲ taps            ▲ RC node
       │                   │ V_BE tap          │ VPT, VG               │                 │
       │                   ▼                   ▼                       │                 │
       │              comparator x6 ◄──────── taps             unit x6 (3 cold, 3 hot)
       │                   │ word (AVDD)                               ▲ enables (AVDD)
       └─ core_ok ──► level_down x7 ──► kapseg_ctrl (DVDD, CLK) ──► level_up x6
 EN, TRIM[3:0] (DVDD) ──► level_up x5 ──► PD, trim (AVDD)                 READY (DVDD)
 DVDD ──► dvdd_sense (AVDD): holds PD while DVDD is absent
```

## Results

Every figure below is from the schematic (transistors, estimated wire loads, no extraction), run by `signoff sim signoff/kapseg.toml BENCH --corner CORNERS` on this tree. The corners are tt (3.3 V, 27 °C), slow_cold (ss, 1.8 V, −40 °C, wcs passives) and fast_hot (ff, 3.6 V, 125 °C, bcs passives); rows with their own supply or temperature say so. The trim code comes from one search per process corner, at 27 °C and 3.3 V, and every bench of that corner uses it at every supply and temperature, as a part is trimmed once. `doc/results.md` has every figure of every run, with the CPU seconds.

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints. The design failures met so far, with their causes and fixes, are in `doc/failures/`, and the review of the plan is in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on every machine, which simulates the benches at every corner and holds each figure to the specification's limits in `signoff/kapseg.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Setup and use

On a fresh machine with the kit under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the PATH:

```
python3 -m pip install gdstk numpy matplotlib pytest
make sim
```

`make sim` runs the whole circuit at tt, prints VREF, the READY time and the AVDD current, and writes `build/wakeup.png`. `make test` runs the pytest tests and then `signoff run signoff/kapseg.toml`, and is what `.ci/run` calls after installing the Python packages. Longer sweeps are their own targets: `make tc`, `make spread`, `make wake_corners`, `make core_tc` (the analog part over temperature with the units off), `make blocks` (every block bench at the five supply and temperature crossings) and `make slow_ramp`.

| Path | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, and the top level `kapseg.spice` |
| `rtl/kapseg_ctrl.sv` | the controller, run in ngspice through d_cosim and Icarus |
| `benches/runs/` | the decks of the whole-macro benches, run by `kapseg/bench.py` |
| `benches/blocks/` | the block benches, run by `scripts/blockrun.py` |
| `kapseg/` | the benches' driver and the measurements (box TC, line regulation, settling, average current, trim choice, loop margins) |
| `scripts/gmid.py` | gm/ID and V_BE tables swept out of ngspice, for sizing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
