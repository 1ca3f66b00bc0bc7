import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import spread_shares  # noqa: E402

CELL = """* cell
.subckt bgr_core A B
XMPA FA VBT TL TL sg13_hv_pmos w=64u l=8u
XMPB FB TAPB TL TL sg13_hv_pmos w=64u l=8u
XQ1_1 A A VSS VSS npn13G2 Nx=1 selft=0
XR1F E2 T3 VSS rppd w=0.5u l=350u
XSUB A B other
CWA A VSS 30f
.ends bgr_core
"""


def marked(text):
    return {line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0")}


def test_only_the_group_keeps_mismatch():
    pair = re.compile(spread_shares.GROUPS["pair"])
    assert marked(spread_shares.without_mismatch(CELL, "bgr_core", pair)) == {"XQ1_1", "XR1F"}
    npn = re.compile(spread_shares.GROUPS["npn"])
    assert marked(spread_shares.without_mismatch(CELL, "bgr_core", npn)) == {"XMPA", "XMPB", "XR1F"}


def test_group_is_matched_in_its_own_cell():
    pair = re.compile(spread_shares.GROUPS["pair"])
    assert marked(spread_shares.without_mismatch(CELL, "startup", pair)) == {"XMPA", "XMPB", "XQ1_1", "XR1F"}


def test_missing_figures_fail():
    with pytest.raises(RuntimeError):
        spread_shares.figures("vref_v = 1.0\n")
    assert spread_shares.figures("vref_v              =  9.99e-01 from= 3.5e-05\noffset_mv = -0.25\n") == (0.999, -0.25)
