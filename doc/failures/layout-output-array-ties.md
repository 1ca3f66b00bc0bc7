# Layout: the output npn array at 16 columns breaks LU.b

What failed: with wider OTA sinks the layout script chose another split of the blocks between its two columns, and with it the output npn array (Q3, Q4 and the leakage twin, 144 units) at 16 columns, nine rows. Its N+ areas in the middle rows lay up to 28.66 µm from a substrate tie, and `rules` read 30 violations of LU.b (20 µm) (`signoff run signoff/bgr_core.toml` on the working tree).

Cause: the npn arrays have substrate ties only in the ring around them, so their height decides the distance, and the script offered 16 and 24 columns for the smallest box without a look at the rule. At 24 columns (six rows) the worst distance is 18.46 µm.

Fix: `layout/bgr_core.py` offers only 24 columns. The sinks went back to their old size (`tc-slow-cold-ota-offset.md`, attempt 3), and the layout then has the same box as before.

Status: fixed; `bgr_core.toml` passes with the layout of this tree.
