# kapseg_ctrl

The controller is synthesisable SystemVerilog (`rtl/kapseg_ctrl.sv`), and ngspice runs it in Icarus through the XSPICE `d_cosim` model, wrapped as the subcircuit `ctrl` in `ip/ctrl.spice`. EN and `core_ok` reset it asynchronously, and the release passes two flops on CLK. We then keep every unit off for 20 cycles, sample the comparator word through two more flops, and accept it when it is a thermometer code on two samples in a row. The enables are set at once (U1..U3 = C1..C3, U4..U6 = not C4..C6), and READY follows 12 cycles later. While READY is high a new valid word must be seen on four samples before it replaces the old one, so a short glitch at a threshold changes nothing. With `core_ok` already high, READY comes 36 cycles after the `core_ok` edge: 2 for the reset synchroniser, 20 of hold, 2 samples and 12 of settling. The counts were 24 and 6 at first. At fast_hot the hot units took about 10 µs to settle VREF after they were enabled, and READY came with VREF 0.66 % off, so the settling count went up. At slow_cold the core takes about 19 µs to start, and READY came at 61.5 µs, so the hold went down. Note that a reset needs EN or `core_ok` low at a clock edge, or a falling edge on either. The core holds `core_ok` low until it is up, so this always happens at power-up.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 1 MHz, DVDD levels |
| EN, CORE_OK | in | reset while either is low |
| C1..C6 | in | comparator word from `level_down`, Ck is 1 below threshold k |
| U1..U6 | out | unit enables to `level_up`, each from a kit `sg13g2_buf_1` on DVDD |
| READY | out | from a kit `sg13g2_buf_1` on DVDD |
| DVDD, VSS | supply | |

## Hookup in ngspice

The RTL is compiled with

    iverilog -g2012 -o build/rtl/kapseg_ctrl.vvp rtl/kapseg_ctrl.sv

and every deck that uses `ctrl` carries this model line, because the `.model` card must hold the absolute path of the `.vvp` file:

    .model kapseg_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/kapseg_ctrl.vvp"])

A model defined at deck level is seen inside the subcircuit (ngspice's own Icarus examples rely on the same rule). The RTL needs its `timescale`, because the Icarus bridge takes its tick from it. The bridge hands each vector port over MSB first, so the digital pins in `ctrl.spice` are listed as C6..C1 and U6..U1. If the `.vvp` file is missing, ngspice prints "Unable to open input file" and carries on with every output low.

The inputs go through an `adc_bridge` with a single threshold at DVDD/2 (`in_low` equal to `in_high`). With two thresholds the bridge sends X while an edge lies between them, and Icarus then sees a second rising clock edge (see the failure note). The bridge is an ideal sense, so the controller puts no load on CLK, EN, CORE_OK or C1..C6. A synthesised input gate would add a few fF, which the driving blocks should put on their own benches. The outputs leave through a `dac_bridge` with 1 ns edges into a kit buffer on DVDD. The bridge levels come from the global parameter `dvdd`, which the block runner and the sign-off header both define, so the buffer input swings rail to rail at every corner, and a deck without `.param dvdd` cannot use `ctrl`.

## Results

The figures are from the schematic (the RTL in Icarus with kit standard cells at transistor level), bench `ctrl`. EN rises at 2 us, CORE_OK 5 us later, with the 27 °C word (C1..C3 low, C4..C6 high). The U word is printed as U1 + 2·U2 + 4·U3 + ... + 32·U6. A cold word (C3 high as well) is applied for 2 us at 46 us and then for good at 52 us. EN falls at 60 us, and after it rises again at 65 us the word is a bubble (C2 high, C3 low) until 115 us, when the 27 °C word returns. Each output carries 20 fF.

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| EN rising to READY (us) | 38.50 | 38.50 | 38.50 | ctrl |
| U word, 27 °C word | 0 | 0 | 0 | ctrl |
| U word after a 2-sample cold glitch | 0 | 0 | 0 | ctrl |
| U word, cold word (U3 on) | 4 | 4 | 4 | ctrl |
| READY minimum while the word changes (V) | 1.20 | 1.08 | 1.32 | ctrl |
| EN falling to READY falling (ns) | 2.72 | 2.94 | 2.67 | ctrl |
| U word with EN low | 0 | 0 | 0 | ctrl |
| READY maximum with a bubble word, 50 us (V) | 6e-8 | 1e-9 | 2e-5 | ctrl |
| U word with a bubble word | 0 | 0 | 0 | ctrl |
| valid word to READY after the bubble (us) | 9.51 | 9.51 | 9.51 | ctrl |
| CPU time of the 130 us run (s) | 4.3 | 4.8 | 6.8 | ctrl |

The CPU time is about 3 to 5 s per 100 us of simulated time, including about 0.5 s of loading. Most of it is the kit MOS models, not Icarus. CLK should reach `ctrl` with edges of about 10 ns: driving it from a kit buffer made the same run four to five times slower, because every clock edge then switches a cell.

Not run in ngspice: the slow_cold_hv and fast_hot_lv crossings, a stuck comparator bit, and `core_ok` dropping while READY is high. The RTL alone has its own self-checking bench and reset test in Icarus (doc/controller.md), which cover stuck bits at the −40, 27 and 125 °C words, `core_ok` dropping while READY is high, and X or Z on the outputs after reset. The reset test found a time-zero race in the RTL (doc/failures/ctrl-reset-time-zero.md). `ctrl.sp` at tt, run again with the RTL before and after that fix, gave the same figures with both, but its `recover_us` measure failed with both, and its `ready_us` read 40.5 µs against the 38.50 µs above. The cause was not looked into; the 130 µs run may end before READY's second rise.
