# Controller not loaded in a run folder with a capital letter

What failed: a `signoff sim ... wake --out` run into a folder whose name held a capital letter read no READY at tt ("signal never crosses 0.6"), while VREF settled to 1.001 V and core_ok rose. The `tc` runs of the same kind ran to their end with the correction units off at every temperature, and would have printed a box TC of the wrong circuit without any error.

Cause: ngspice lowercases the string in d_cosim's `sim_args`, so Icarus was asked for the controller under a lowercased path, did not find it ("Unable to open input file"), and d_cosim went on with no ports ("mismatched XSPICE/co-simulator input counts: 9/0"), holding every output at 0. Both lines are warnings to ngspice, and `kapseg/bench.py` took only error lines as a failed run. The folders that signoff makes are lower case, which is why no CI run met it; `scripts/macro_run.py` named its folders `..._3.3V_27C`, so every run through it that uses the controller (`tc_mismatch`, `tc_r2_plus3`, `wake_slow_ramp_macro`) ran without one.

Fix: `kapseg/bench.py` takes either line as a failed run (tested in `tests/test_bench.py`), and `scripts/macro_run.py` names its folders in lower case.

Status: fixed. No figure in `doc/results.md` came from such a run; the `tc_mismatch` runs that were stopped at their −40 °C points had run in these folders, and their partial figures were not kept.
