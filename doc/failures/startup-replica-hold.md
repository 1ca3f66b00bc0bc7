# startup: a replica hold on the first-stage output did not stop the overshoot

What failed: with the kick-time hold (XMKV) and the handover clamp (XMCS1, XMCS2, XMCL) replaced by a replica of the second stage, VREF still overshot at tt and fast_hot, and some forms left the core stuck at half its current at slow_cold and fast_hot. None of the attempts below was kept; `ip/startup.spice` is unchanged.

Where: a copy of `benches/blocks/core_start.sp` that also saves the replica's node and the start-up's supply current, run by `scripts/blockrun.py` (schematic core). The unchanged start-up gives, on the same deck, peaks of 1.51 and 1.18 V (tt, first and second start), 1.0015 V (slow_cold, no overshoot) and 1.28 and 1.50 V (fast_hot).

The replica: a PMOS at XM2P's L and density, diode connected, on a copy of XM2N at VBN, joined to OTA through a PMOS switch. Sizes 1x (8/2 and 0.8/20 µm) and 4x (32/2 and 3.2/20 µm).

| Attempt | What it did | Peak, tt (first, second) | Other crossings |
|---|---|---|---|
| 1 | 1x replica held until `core_ok` | 1.30, 1.15 V | |
| 2 | 4x replica held until `core_ok` | 1.33, 1.09 V | |
| 3 | 4x replica during the kick only | 1.63, 1.38 V | |
| 4 | 4x until `core_ok`; during the kick eight half mirror units from VG into an 8x VBN diode, so that VBN reaches its value by the kick's end; floor on VBN removed; HN's pull-down doubled until `core_ok` | 1.12, 1.10 V | slow_cold stuck at VREF 0.42 V; fast_hot 1.73, 1.67 V |
| 5 | as 4, HN's pull-down four times until `core_ok` | 1.21, 1.45 V | slow_cold stuck at 0.54 V; fast_hot held with `core_ok` low, VREF 0.56 V at 58 µs |
| 6 | as 4, floor restored, hold during the kick only | 1.26, 1.10 V | fast_hot 2.02, 2.04 V |
| 7 | as 4, kick's fade at half the mirror current, its small part one reference leg | relaxation every 3.5 µs, VREF 0.4 V | |

Causes, read from the replica's and the second stage's currents (attempts 1 to 3):
- Just after PD's release the first stage pushed up to 0.5 µA into OTA, with its tail still off. With a 1x replica this switched off both the replica's PMOS and XM2P, so the second stage was off again and XM2N ran VG down, as before.
- VBN carries about 2.5 pF of sink gates and was still at 0.7 to 0.85 V at the kick's end, against 1.1 V settled. While it rose, the replica's VSG rose with it, the held node fell by 0.3 to 0.4 V, and the Miller capacitor dragged VG down by about Cc/(Cc + C_VG), 0.57 of that. This is a positive feedback while OTA is held: more core current, higher VBN, lower OTA, lower VG.
- Held until `core_ok`, the loop runs through the replica with its gain divided by the replica's size, so it is slow, and the regulation check (HN) reads the held node. When `core_ok` did not come (attempt 5, fast_hot) the core stayed held at half its current. At release, OTA left the balance point and HN tripped, so `core_ok` chattered at about 10 MHz until hysteresis was added.
- Released at the kick's end, the first stage still had to slew OTA after VBN, and the second stage was off for about 3 µs.

Status: open. The hold can only keep VG still if the second stage's sink current is settled when the kick ends, and its release must not wait for a check that reads the held node. Two directions not tried: release the hold once the first stage's current into the held node changes sign (the taps balance), and precharge VBN during the kick to the value of a replica diode rather than by a copy of VG. The OTA's rework changes VBN's load and XM2P, so the replica is best sized after it.

## Second round: a stiff replica hold until the first stage's tail is up

Three more attempts, on a copy of `core_start.sp` that also saves the OTA's and the start-up's inner nodes and the start-up's own supply current (same stimulus, same windows for the peaks), through `scripts/blockrun.py`, schematic core. On that copy the unchanged start-up gives the figures of the first round (tt 1.5065 and 1.1840 V, 0.05 % at 37.0 µs). Times below are from PD's fall. None was kept; `ip/startup.spice` and `ip/bgr_core.spice` are unchanged.

In each, the kick-time hold (XMKVN, XMKV, XMKH) and the handover clamp (XMCS1, XMCS2, XMCL) were removed, and OTA was held from PD's fall on a replica of the second stage: a PMOS diode at XM2P's L on a copy of XM2N on VBN, joined to OTA by a PMOS switch. The hold was released by a replica of the OTA's tail bias: a copy of XMTC on VBN into a PMOS diode with the gate area of XMTD and XMTAIL together, taken to AVDD in power-down as TB is. A PMOS copy of that diode against a sink of half its current sets a latch once the copy's node has come down to within about its final value. The latch is reset by PD and, from attempt 9, by K low, so that a second kick holds OTA again. The replica's sinks are cut once released, so the hold draws nothing after release.

| Attempt | What it did | Peak, tt (first, second) | Other crossings |
|---|---|---|---|
| 8 | 4x replica (32/2 and 3.2/20 µm), released at once by the tail replica, kick unchanged | 1.261, 1.067 V; 0.05 % at 30.0 and 29.2 µs | slow_cold: first start stuck with VREF at 0.13 V (kick on, XM2P carrying 0.8 µA against it, OTA at VG); second start 1.0015 V |
| 9 | 16x replica (128/2 and 12.8/20 µm); latch also reset by K low; kick's fade on a whole mirror unit instead of half (XMKY1 8/16 µm) | 1.207, 1.106 V; 0.05 % at 30.4 and 31.3 µs | slow_cold 1.0120, 1.0015 V, 0.05 % at 47.1 µs, `core_ok` at 10.8 µs; fast_hot 1.052, 1.069 V, 0.05 % at 30.8 µs |
| 10 | as 9, with a soft release: the switch's gate rises through 0.3/50 µm into 0.15 pF; the replica's sink cut at once | 1.304, 1.252 V | slow_cold 1.023, 1.0015 V |
| 10b | as 10, with the replica's sink cut only once the switch's gate is high | 1.219, 1.127 V; 0.05 % at 31.5 µs | slow_cold 1.0015, 1.0015 V, 0.05 % at 45.1 µs; fast_hot 1.123, 1.241 V, 0.05 % at 36.0 µs |

Causes, read from the tail bias (TB), the tail node (TL), the load gate (D), the pair's and the cascode's currents and the replica's nodes at tt:
- The first stage is dead for 6 to 8 µs after PD's fall, whatever the start-up does. TB is held at AVDD in power-down and is pulled down only by XMTC, whose current follows VBN. It reaches its value at about 8 µs. The tail node TL, with the cascodes' gates and the pair's sources on it, then charges from the tail for another 2 µs, and the pair conducts from about 10.5 µs. Meanwhile D, taken to VSS in power-down, rises over 5 µs, so the loads push 250 to 400 nA into OTA. In the unchanged start-up this is what overshoots: from the kick's end at 5.2 µs until 9.2 µs XM2P is off, XM2N grows with VBN, and the mirror runs to 2.7 times its current.
- A 4x hold did not absorb the loads' push: XM2P carried 25 nA against 115 nA in XM2N at 6 µs. At 16x the hold kept XM2P within 10 % of XM2N from 6 µs on.
- Even a stiff hold lets the core run on after the kick's end, because VBN is still rising (0.46 V at the kick's fade against 1.09 V settled): the replica's VSG grows, the held node falls by 0.3 to 0.4 V, and the Miller capacitor drags VG down. In attempt 9 the kick faded at 71 % of nominal (4.7 µs) and the mirror was at 111 % by 5.3 µs and 137 % by 8 µs, all while held. The same mechanism was found in the first round.
- The tail replica releases the hold when TB is down, but the pair conducts only once TL is up, 1.5 to 2 µs later. Released at 8.7 to 9 µs with the mirror at 136 %, the first stage's sinks (VBN high) pull OTA down with the pair still off, XM2P takes 2 µA, the mirror falls to 24 %, K fires the kick again, and the core runs a second, smaller cycle. The soft release did not help while the release came this early.

Status: open. What the three attempts show:
- The start-up cannot bring the first stage up sooner through its ports. TB, TL and D are inside `bgr_core` and their power-down states (TB at AVDD, D at VSS) set 6 to 8 µs of dead first stage. A release signal has to read the pair's own conduction (a replica of TL and the pair on VBT), not TB.
- The hold keeps VG still only once VBN has settled. Direction 2 of the brief (VBN brought to a replica diode's value during the kick) comes before any hold is worth tuning.
- The kick's fade still lags. With the fade on a whole mirror unit the kick itself ends at 70 % of nominal at tt, but at 1.8 V it would end at about 16 %, where the loop has no restoring drive at −40 °C.
- The cleaner fix is in `bgr_core` (the OTA's rework): a tail and cascode bias that is up when the kick ends, for example TB and D not parked at the rails in power-down but released to a node the next start expects.

## Third round: precharged sink bias, a kick that waits for it, and a release on replicas of the tail node and the load gate

Twelve more attempts on the same copy of `core_start.sp` (attempts 11 to 22), each built on the one before unless the table says otherwise. Times are from PD's fall; "0.05 %" is the last time VREF leaves 0.05 % of the bench's final value. None was kept; `ip/startup.spice` and `ip/bgr_core.spice` are unchanged.

| Attempt | What it changed | tt, peak (first, second) and 0.05 % | slow_cold | fast_hot |
|---|---|---|---|---|
| 11 | from 10b: floor on VBN of one reference leg less half a mirror unit, replacing the third-of-a-leg floor; the kick's eight copies into VBN (XMKB) removed | 1.722, 1.639 V | 1.059, 1.008 V | |
| 12 | VBN precharged while held: a 40/1 µm NMOS follower to a stack of a 4/1 µm NMOS diode on a 0.64/20 µm replica of the sink bias diode, fed one reference leg | 1.060, 1.077 V; 35.9 µs | 1.0015, 1.0015 V; 42.6 µs | |
| 13 | the kick waits until a copy of the sink bias diode on VBN carries half a reference leg (RD) | 1.043, 1.049 V; 36.0, 34.1 µs | 1.0015, 1.0015 V; 45.9 µs; `core_ok` 14.4 µs | |
| 14 | release also waits until the held node's replica diode carries more than its sink (first stage pulling down) | 1.098, 1.075 V | 1.0014, 1.0015 V | |
| 15 | release on a replica of the tail node (half the tail from the tail bias replica into half the cascodes' gate area, past an NMOS threshold) instead of 14's condition; replica sink cut at its drain | 1.098, 1.080 V | stuck, VREF 0.69 V | |
| 16 | the 16x replica built from sixteen 8/2 µm and 0.8/20 µm devices (m=16); a single 12.8/20 µm sink drew 19 % more than sixteen 0.8 µm sinks | 1.083, 1.027 V; 34.1 µs | 1.0014, 1.0015 V; 49.4 µs | |
| 17 | follower 4/1 µm, replica diode 0.8/20 µm, so VBN stops below its settled value; the replica's sink is cut only once the switch's gate is near AVDD; larger tail node replica | 0.9989, 1.0019 V; 38.8 µs | 1.0014, 1.0015 V; 50.3 µs | 1.385, 1.360 V |
| 18 | release also waits for a replica of the load gate (a quarter load, taken to VSS in power-down, on a sink copy at the load's share) to carry under 1.2 times its share | 1.0012, 1.0050 V; 41.8 µs | | 1.161, 1.137 V |
| 19 | the load-gate condition buffered by two inverters, and a weak pull-down on the release latch: in 18 a subthreshold leak set the latch | 1.0020, 1.0008 V; 42.0, 41.9 µs | 1.0012, 1.0014 V; 52.1 µs | 1.069, 1.068 V; 40.5 µs |
| 20 | the follower replaced by a PMOS copy of eight reference legs into VBN while RD is high: the follower's two-diode stack had no headroom at 1.8 V, ss, −40 °C | 0.9983, 0.9983 V; 45.2, 45.6 µs | 1.0009, 1.0014 V; 53.3 µs, not settled by 60 µs; `core_ok` 15.9 µs | 0.9886, 0.9888 V; 51.8, 52.9 µs |
| 21 | the 16x sink reached through a 1x copy on VBN and a PMOS mirror, so that VBN carries 16 instead of 256 µm² of replica gate; load-gate replica at W 0.3 µm | 1.030, 0.9984 V; 31.5, 40.0 µs | | 1.060, 0.9897 V; 32.8, 42.9 µs |
| 22 | as 21, the kick's constant part (XMKC) one reference leg instead of three | 0.9984, 0.9984 V; 40.7, 40.6 µs; `core_ok` 4.0 µs | 1.0014, 1.0014 V; 51.1, 51.4 µs; `core_ok` 18.9 µs | 0.9890, 0.9890 V; 47.9, 51.2 µs |

Attempts 20 and 22 have no overshoot at the three crossings in either start (peak equal to the final value within 0.01 %, or below it while still rising). Attempt 22 is not kept, for four reasons:
- It settles later than the unchanged start-up (41 to 51 µs against 37 to 42 µs) and raises `core_ok` at 18.9 µs at slow_cold (budget 6 µs, unchanged start-up 10.2 µs).
- The start-up draws 8.1 µA after release at tt and 6.8 µA at slow_cold, because the replica's 16x mirror (XRHPM into XRHND) is not cut with the sink. Attempt 20, without that mirror, drew 1.25 µA (tt), 0.51 µA (slow_cold) and 2.15 µA (fast_hot), against 0.55 µA today and a budget of 20 nA.
- Its forerunner 19 gave, on `core_ramp.sp` (same crossings, schematic), VREF peaks of 0.99838 V at tt on the 1 µs and 100 µs ramps (0.05 % at 43.7 and 105.4 µs) and 1.0026 V at fast_hot on the 1 µs ramp, against 0.98924 V final. Attempts 20 to 22 were not run on the ramps; attempt 23 below was.
- It adds about 45 devices, three of them replicas whose timing must track the core's own nodes.

Causes, read at tt, slow_cold and fast_hot from the same nodes as the second round plus the kick's gate, the reference node NB and the Miller capacitor's inner node NZ:
- VBN was the root of the drift while held. Once precharged before the kick (attempts 12 and 13) the held node stayed still and TB came down by 5 µs instead of 8 µs at tt.
- The precharge must stop below VBN's settled value. A follower 40/1 µm wide ran 0.07 V past its replica diode (VBN 1.16 V against 1.085 V), and at release the second stage's sink fell by 20 % while VBN relaxed, which drove the core up by 30 % at fast_hot (attempt 19).
- After the kick the core fell from 100 % to about 60 % at tt, while held. The Miller capacitor must change its voltage by about 0.95 V while VG falls, and its nulling resistor (514 kΩ, 2.4 pF) carries that charge into VG for about 1.2 µs after the kick has ended: 490 nA into VG at the kick's end, 44 nA 1.2 µs later. The loop must then bring the core from 60 % up, and that sets the slow approach after release in attempts 17 to 22.
- A replica of the tail bias alone released the hold 1.5 to 2 µs before the pair conducted, and a release on the sign of the first stage's output current (attempt 14) fired while the pair was still off, because once the tail node is up the cascode takes the whole sink current from OTA. At fast_hot the load gate, taken to VSS in power-down, settles last (load current 705 nA at 5.2 µs against 287 nA settled), and the loads push OTA up until about 10 µs. The release has to wait for all three: tail bias, tail node and load gate.
- The kick's constant part, three reference legs (1 µA at 3.6 V), ran the core to 153 % of its current at fast_hot before K rose (attempt 21). One leg (attempt 22) keeps fast_hot below its final value, but NB's slow rise through the 8 MΩ leg (to 0.78 V at 6.5 µs at slow_cold) and the kick's fade at one mirror unit, about 16 % of nominal at 1.8 V, make slow_cold slow.

Status: open. The hold, the VBN precharge and the kick that waits for it remove the overshoot at tt, slow_cold and fast_hot, so the approach is worth finishing. What remains: cut every replica branch at release (under 20 nA), start the reference leg faster at slow_cold, make the kick end at a fixed fraction of nominal (the constant part and the fade both follow AVDD), and speed up the approach after release. That approach is slow because of the Miller capacitor's charge, and it would be faster if the core were near its settled current when the hold releases. All three replicas exist only because `bgr_core` parks TB at AVDD and D at VSS in power-down. A first stage that is alive when the kick ends, which is the OTA rework's business, would make most of this unnecessary.

Attempt 23 is 22 with the replica's 16x mirror cut at release as well. Its netlist is commit c349761 on this branch, reverted in the next commit. On the same copy of `core_start.sp`:

| Crossing | Peak, first and second | Final | 0.05 %, first and second | `core_ok`, first and second | start-up current after release |
|---|---|---|---|---|---|
| tt | 0.99837, 0.99837 V | 0.99836 V | 40.6, 40.0 µs | 4.0, 4.1 µs | 1.24 µA |
| slow_cold | 1.00140, 1.00145 V | 1.00127 V (first), 1.00139 V (second) | 51.0, 51.1 µs | 18.8, 23.4 µs | 0.50 µA |
| fast_hot | 0.98908, 0.98908 V | 0.98900 V | 47.1, 49.9 µs | 2.5, 2.3 µs | 2.16 µA |

On `core_ramp.sp` (AVDD ramp with PD low, times from the ramp's start, schematic):

| Crossing | Ramp | Peak | Final | last `core_ok` (AVDD) | 0.05 % |
|---|---|---|---|---|---|
| tt | 1 µs | 0.99838 V | 0.99838 V | 10.8 µs (3.3 V) | 44.1 µs |
| tt | 100 µs | 0.99838 V | 0.99838 V | 56.5 µs (1.86 V) | 103.7 µs |
| slow_cold | 1 µs | 1.00150 V | 1.00150 V | 26.5 µs (1.8 V) | 54.1 µs |
| slow_cold | 100 µs | 1.00150 V | 1.00150 V | 106.5 µs (1.8 V) | 135.3 µs |
| fast_hot | 1 µs | 0.98938 V | 0.98938 V | 6.2 µs (3.6 V) | 49.6 µs |
| fast_hot | 100 µs | 0.99281 V | 0.98934 V | 40.1 µs (1.44 V) | 101.4 µs |

At slow_cold the first start is still 0.011 % below the second start's final value in its averaging window (55 to 60 µs), so its 0.05 % time is read against a value that has not settled.

On `slow_ramp.sp` (10 ms AVDD ramp with PD low, schematic):

| Crossing | `core_ok` rises (AVDD) | VREF at `core_ok` | Peak | Final | error at READY |
|---|---|---|---|---|---|
| tt | once, 4.883 ms (1.61 V) | 0.99745 V | 0.99867 V | 0.99838 V | 0.063 % |
| slow_cold | once, 9.121 ms (1.64 V) | 0.638 V | 1.00150 V | 1.00150 V | 0.042 % |
| fast_hot | once, 4.811 ms (1.73 V) | 0.99148 V | 0.99382 V | 0.98945 V | 0.235 % |
| fast_hot_lv | once, 9.610 ms (1.73 V) | 0.99145 V | 0.99262 V | 0.99262 V | 0.106 % |

`core_ok` no longer chatters, but at slow_cold its one rise comes with VREF at 0.64 V, 22 µs before VREF reaches 0.999 V. HN is high throughout, and the taps are balanced; VREF is held down by the output mirror's headroom while AVDD rises, and the output check passes first. The unchanged start-up does the same on its first rise (9.060 ms, VREF 0.60 V, same bench and crossing), then falls and rises again at 9.149 ms with VREF at 1.001 V (peak 1.0101 V, 0.029 % at READY). Today the last rise is the one the bench judges, so attempt 23 reads worse on this row although it removes the chatter.

So no overshoot in any start or ramp run, but every settling time is longer than the unchanged start-up's, `core_ok` at slow_cold is three times the budget, and the current after release is 1 to 4 times today's. The 1.24 µA at tt is the reference leg's copies that stay on after release (VQ, RD, the VBN floor's two legs) and the load-gate replica; each needs a switch at release, and the 20 nA budget needs the reference leg itself off after `core_ok`.


## Fourth round: on the reworked OTA, a lighter kick into the sink bias, a power-on reset and a smaller floor

The OTA rework (second stage at the loads' density, compensation into FB, no nulling resistor) left the kick-time hold and the handover clamp of the start-up unchanged. On the same copy of `core_start.sp` as before (same stimulus, also saving TB, TL, D, FA, FB, KG and NB), through `scripts/blockrun.py`, schematic core, the branch as found gives:

| Crossing | Peak, first and second | 0.05 %, first and second | `core_ok`, first and second |
|---|---|---|---|
| tt | 1.1369, 1.2401 V | 38.1, 38.7 µs | 4.6, 4.6 µs |
| slow_cold | 1.1134, 1.1554 V | 50.5, 51.4 µs | 16.6, 16.8 µs |
| fast_hot | 1.2721, 1.4221 V | 44.1, 45.1 µs | 2.6, 2.7 µs |

and a peak of 3.05 V at tt on `core_ramp.sp` with a 1 µs ramp.

What the nodes show at tt: the first stage is no longer dead after PD's fall (TB is down by 4.5 µs), but the kick's eight currents into VBN (XMKB) take it to 1.26 V against 1.09 V settled by the kick's end. The second stage's sink and the first stage's sinks then run hard: OTA falls to 1.5 V at the hold's release, VG rises, the detector fires the kick again, and after that second kick XM2P is off while OTA comes down from the hold's 2.63 V to 2.19 V, so XM2N runs VG 70 mV past its operating point. At fast_hot the same happens after a single kick. On the 1 µs ramp (PD low throughout) the compensation ties VG to the VSS-referred FB, so VG lags AVDD by 1.5 V at the ramp's end with VBN still at zero, TL and FA lifted to 2.3 V by the ramp twin XCD, and the load gate D at AVDD. The core runs at several times its current until the first stage comes alive at about 4 µs.

Each attempt builds on the one named. Times are from PD's fall; ramp figures are peaks on `core_ramp.sp` (schematic). "Ramp 1 µs" is tt, slow_cold, fast_hot.

| Attempt | What it changed | tt | slow_cold | fast_hot | Ramp 1 µs |
|---|---|---|---|---|---|
| 24 | from the branch: XMKB two half-leg currents instead of eight (w 2 µm) | 0.9996, 1.0172 V; 39.3, 23.9 µs | 1.0015, 1.0129 V; 39.8, 33.6 µs; `core_ok` 14.0, 16.3 µs | 0.9942, 1.0327 V; 43.0, 31.8 µs | 3.05, 1.54, 3.22 V |
| 25 | from the branch: hold diode XMKV at XM2P's W/L (2.2/15 µm), so that the hold sits where XM2P conducts | 1.2693, 1.3113 V | | 1.2293, 1.3119 V | |
| 26 | as 24 with four currents (w 4 µm) | 1.0330, 1.0872 V; 33.5, 35.3 µs | | | |
| 27 | as 24 with one current (w 1 µm) | 0.9996, 0.9996 V; 42.4, 37.2 µs | | | |
| 28 | 24, with an NMOS diode (1/1 µm) from FA and from FB to VSS, so that the ramp twin cannot leave the fold nodes and TL high | 1.0185, 1.0191 V; 24.2, 23.5 µs | 1.0064, 1.0204 V; 38.8, 32.7 µs; `core_ok` 21.4 µs | 1.0394, 1.0234 V; 34.4, 20.8 µs | 2.15 V (tt) |
| 29 | 24, with a power-on reset in `bgr_core`: RN follows AVDD through a 0.3/40 µm PMOS into a 0.6 pF MIM, and NAND(PDB, RN) drives every power-down switch of the core, so a fast ramp leaves the core in its power-down state | 0.9996, 1.0165 V; 39.5, 24.2 µs | 1.0036, 1.0131 V; 36.6, 33.5 µs; `core_ok` 16.2 µs | 0.9942, 1.0292 V; 43.0, 30.1 µs | 1.0266, 1.0019, 1.0859 V |
| 30 | 29 with the diodes of 28 | | | 1.0388, 1.0200 V; 34.2, 24.6 µs | 1.0952 V (fast_hot) |
| 31 | 29, with the floor under VBN a tenth of a reference leg instead of a third (XMFN 0.3/30 µm) | 0.9996, 0.9996 V; 41.7, 32.5 µs; `core_ok` 5.0 µs | 1.0015, 1.0065 V; 39.9, 38.7 µs; `core_ok` 16.4, 16.6 µs | 0.9940, 1.0249 V; 50.3, 24.0 µs; `core_ok` 5.6, 4.5 µs | 0.9996, 1.0015, 0.9943 V |
| 32 | 31, hold diode XMKV 64/1 µm (OTA held higher during the kick) | | 1.0015, 1.0083 V; `core_ok` 16.4 µs | | |
| 33 | 31, the fade's copy XMKY1 at one mirror unit (4.2/30 µm) instead of 1.8 units (4/16 µm) | | 1.0015, 1.0069 V; `core_ok` 16.0 µs | | |
| 34 | 31 with the floor at a fifth of a leg (XMFN 0.3/15 µm) | 0.9996, 1.0078 V; 40.7, 29.7 µs | | 0.9941, 1.0298 V; 47.3, 20.5 µs | 1.0384 V (fast_hot) |

Causes, read from the same nodes:
- Eight currents into VBN (4 µA at 3.6 V) were sized for the old OTA, whose first stage was dead for 6 to 8 µs. With the tail now up by the kick's end, they only lift VBN past its settled value, and every sink on VBN then pulls too hard. Two keep VBN below its settled value at the kick's end; one makes the approach slower (27).
- A floor of a fifth of a leg (34) gains 1 to 3 µs of settling and gives back most of the margin on the 1 µs ramp at fast_hot.
- A hold at XM2P's density (25) leaves the second stage conducting during the kick, which then fights the kick and moves its end.
- The fold-node diodes (28, 30) discharge TL after a fast ramp and shorten the approach at tt to 24 µs, but they are new devices on the OTA's signal nodes, with leakage at 125 °C that was not checked against the offset, and at fast_hot they raise the first peak to 1.04 V. Not kept.
- The power-on reset (29) removes the ramp's runaway at tt and slow_cold. The remaining 1.086 V at fast_hot after a 1 µs ramp came from the floor under VBN: a third of a reference leg at 3.6 V lifts VBN 6 % until `core_ok`. A tenth (31) removes it, and slows the first start at fast_hot, where VREF is still 0.04 % low at 55 to 60 µs.
- At slow_cold `core_ok` is set by the kick's constant part and the reference leg, not by the hold (32) or the fade (33): VG does not move for 1 µs after PD's fall while NB charges through 8 MΩ, and after the large part fades VG crawls at 0.035 V/µs with the core near zero current until 7 µs, because three reference legs at 1.8 V, −40 °C are 0.3 µA against about 3 pF on VG.

Attempt 31 is kept; its figures, rerun from the committed netlist, are in the start-up's bench figures. Still open: `core_ok` at slow_cold (16.4 µs against 6 µs; the branch gave 16.6 µs), and the approach after the kick, 32 to 42 µs to 0.05 % at tt against the 20 µs aimed for.
