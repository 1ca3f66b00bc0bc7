# iq: 8.06 µA at tt after the mirror moved to gm/ID 4

What failed: `iq` at tt read 8.06 µA against 7 µA (`signoff sim signoff/kapseg.toml iq --corner tt`, extracted core), where it read 6.25 µA before the mirror units went from 8/16 to 4.2/30 µm.

Cause: every PMOS copy of the mirror gate VG carries its share of a mirror unit only while both are at the same density. At 4.2/30 µm (W/L 0.14) the unit needs about 0.2 V more VSG for the same current, so a copy that kept its size against the old unit's W/L of 0.5 carries 3.6 times its former current. Inside the core the sink bias (half a unit) and Q3's cascode bias (an eighth) were resized with the mirror. Outside it, the comparators' tails (six of 0.5/14 µm, about 0.7 µA more), the units' quarter-unit copy XGU1 (0.4 µA more, and through VGU it would also have moved every unit's threshold) and the start-up's copies (XMKY1, half a unit, about 0.8 µA more; XMSG and XRT a little) were not.

Fix: XGU1 at 1.05/30 µm, a quarter of the new unit, into its diode at the old density, so that VGU and the units' copies stand as before; the comparators' tails at 0.3/30 µm. The start-up's copies are the start-up block's own: XMKY1 needs 2.1/30 µm, XMSG about 0.3/68 µm and XRT about 0.3/257 µm to keep their shares.

Status: the comparators and XGU1 are changed, and `iq` at tt then read 6.41 µA on the extracted core (commit dc3bd58). The start-up's copies are not changed; they take the 0.16 µA left over 6.25 µA and move the start-up's thresholds, which the start-up block must size again.
