# kapseg_ctrl through the OpenROAD flow

The controller goes from `rtl/kapseg_ctrl.sv` to a routed and finished GDS through the stock OpenROAD-flow-scripts Makefile of the ihp-sg13g2 platform, with the design files in `flow/kapseg_ctrl/` and nothing changed in `$FLOW_HOME`. `python3 scripts/flow.py` runs `make finish` with `NUM_CORES=2` in its own folder (`$SIGNOFF_DIR/flow` under signoff, otherwise `build/flow`, emptied first), and then reads the flow's reports:

| Figure | Read from | Row |
|---|---|---|
| `drc_violations` | `detailedroute__route__drc_errors` in the route step's metrics (`logs/.../5_2_route.json`) | flow_drc |
| `antenna_violations` | `detailedroute__antenna__violating__nets`, same file, after the router's antenna repair | flow_antenna |
| `setup_slack_ns`, slow then fast | `reports/.../6_corner_slack.rpt`, worst of the path groups | flow_setup |
| `hold_slack_ns`, slow then fast | same report | flow_hold |

A missing report, key or corner, an unread line or a failed `make` stops the script with a non-zero exit, and it prints no figure then. The signoff bench `flow` runs it once, at tt, since the flow has its own corners.

## Settings

| Variable | Value | Why |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | SystemVerilog (enum, automatic function, int parameters); `read_slang` is built into Yosys |
| `CORNERS` | slow fast | the stock flow otherwise repairs one corner; the platform's `SLOW_LIB_FILES` (1.08 V, 125 °C) and `FAST_LIB_FILES` (1.32 V, −40 °C) |
| `HOLD_SLACK_MARGIN` | 0.05 ns | some room against the final extraction |
| `CORE_UTILIZATION` | 45 % | 115.7 × 115.7 µm die with the platform's 17.5 µm ring margin |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | Liberty's fanout limit of 8 holds on the clock too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | the SDC is read again on the built tree, then timing is repaired |
| `MAKE_TRACKS` | `make_tracks.tcl` | Metal1 to Metal5 tracks at 0.48 µm across and 0.42 µm up, on the cells' grid |
| `FASTROUTE_TCL` | `fastroute.tcl` | layer adjustment 0.3 |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | the kit's decaps added 38 nW of leakage to the block's 178 nW (slow corner) |
| `POST_FINAL_REPORT_TCL` | `corner_slack.tcl` | OpenSTA's slack tables, one per corner and check, on the extracted SPEF |

The flow's own `report_worst_slack` takes the worst over both corners at once, so `corner_slack.tcl` writes `report_checks -scenes CORNER -format slack_only` for each corner into `6_corner_slack.rpt`. This OpenSTA names its corners scenes, and `report_worst_slack` has no corner option.

## Constraints

`constraint.sdc` sources signoff's `sdc.tcl`, so that the port budgets count from the mean clock arrival at the registers. Before the tree that is the clock itself, and after it a register near the mean (`-reference_pin`). This is why the flow reads the SDC again after clock tree synthesis.

| Item | Value |
|---|---|
| clk | 1000 ns, from an sg13g2_buf_4 |
| clock uncertainty | 2.0 ns setup, 0.1 ns hold |
| derate | 0.95 early, 1.05 late, every cell and net |
| en, core_ok, c[5:0] input delay | 0.9 to 3.5 ns |
| core_ok, c[5:0] input transition | 0.6 to 2.4 ns |
| en driver | sg13g2_buf_1 |
| u[5:0], ready output delay | 0 to 5 ns |
| u[5:0], ready load | 10 fF |

The inputs are asynchronous and each passes two flops, so their delay only keeps the input wires short. We took level_down's own delay (0.94 to 3.42 ns over the corners, Level shifters and DVDD sense, Results) as if its input moved on the clock edge, and the 10–90 % edges of its output inverter into 8 fF from a one-off ngspice run of the cell, 0.6 ns at fast_hot to 2.4 ns at slow_cold. The outputs set the correction units through a kit buffer and a level_up, which take up to 3.4 ns, and no register captures them, so 5 ns is kept for that path and no hold time.

## Results

From `signoff sim signoff/kapseg.toml flow --corner tt` on the controller with its always_comb reset request, 65 s on 2 threads:

| Figure | slow | fast |
|---|---|---|
| drc_violations | 0 | |
| antenna_violations | 0 | |
| setup_slack_ns | 992.5235 | 992.8054 |
| hold_slack_ns | 0.2975 | 0.0644 |

The block has 173 cells and 786 fillers on 6,060 µm² of core (55 % used): 39 flip-flops, 96 logic cells, a tree of 9 buffers and one inverter, and 28 repair buffers, 7 of them for hold. Hold was already met after the tree (worst 0.012 ns), and the 7 buffers only bring it up to the margin. The setup slack is most of the period, as expected at 1 MHz. The worst hold path at fast is READY's output, from its flop through the port buffer, held to 0 ns after the reference register's clock plus the 0.1 ns hold uncertainty.

`make drc` of the flow (KLayout with the platform's minimal deck on `6_final.gds`, under 5 s) listed 15 items, each a density rule of Metal1 to TopMetal2, Activ or GatPoly over the whole die. No spacing or width rule fails. The flow places no metal fill (`USE_FILL` is not set), since density is a rule for the chip with its fill, and `drc_violations` is the router's own count.

`klayout -zz -r scripts/plot_layout.py -rd gds=build/flow/results/ihp-sg13g2/kapseg_ctrl/base/6_final.gds -rd png=doc/kapseg_ctrl_layout.png -rd size=600` draws the picture below from a `build/flow` run.

![kapseg_ctrl as routed: TopMetal1 ring and stripes, Metal1 rails between the rows, signal routing, pins on Metal2 and Metal3](kapseg_ctrl_layout.png)
