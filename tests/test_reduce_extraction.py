import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import reduce_extraction  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

NETLIST = """* extracted
.subckt other A B
C0 A B 0.1f
.ends other
.subckt core IOUT VG AVDD VSS
X0 IOUT VG AVDD AVDD sg13_hv_pmos w=1u l=1u
X1 VG VG VSS VSS npn13g2 nx=1
X2 IOUT VG VSS VSS npn13g2 nx=1 selft=1
C1 IOUT VG 0.5f
C2 VG AVDD 2e-16
C3 IOUT VSS 0.3f
C4 VG IOUT 4f
C5 AVDD VSS 1.2e-15
.ends core
"""


def capacitors(text, cell="core"):
    inside, found = False, []
    for line in text.splitlines():
        if line.startswith(".subckt"):
            inside = line.split()[1] == cell
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("C"):
            found.append(line.split()[1:4])
    return found


def test_small_coupling_capacitors_go_to_ground_at_both_ends():
    text, before, after = reduce_extraction.reduce(NETLIST, "core", "VSS", 1e-15)
    found = capacitors(text)
    assert ["VG", "IOUT", "4f"] in found and ["AVDD", "VSS", "1.2e-15"] in found and ["IOUT", "VSS", "0.3f"] in found
    moved = {net: float(value) for net, ground, value in found if ground == "VSS" and net in ("IOUT", "VG", "AVDD")
             and value not in ("0.3f", "1.2e-15")}
    assert moved["IOUT"] == pytest.approx(0.5e-15)
    assert moved["VG"] == pytest.approx(0.7e-15)
    assert moved["AVDD"] == pytest.approx(0.2e-15)
    assert before == pytest.approx(6.2e-15)
    assert after == pytest.approx(6.2e-15 + 0.7e-15)


def test_other_subcircuits_and_devices_untouched():
    text, _, _ = reduce_extraction.reduce(NETLIST, "core", "VSS", 1e-15)
    assert capacitors(text, "other") == [["A", "B", "0.1f"]]
    assert "X0 IOUT VG AVDD AVDD sg13_hv_pmos w=1u l=1u" in text
    assert text.index(".subckt core") < text.index("Cmoved") < text.index(".ends core")


def test_threshold_is_strict_and_in_farads():
    text, _, _ = reduce_extraction.reduce(NETLIST, "core", "VSS", 0.5e-15)
    assert ["IOUT", "VG", "0.5f"] in capacitors(text)
    assert reduce_extraction.farads("2.5f") == pytest.approx(2.5e-15)
    assert reduce_extraction.farads("1e-12") == pytest.approx(1e-12)


@pytest.mark.parametrize("bad", [NETLIST.replace(".subckt core", ".subckt cure"),
                                 NETLIST.replace(".ends core\n", ""),
                                 NETLIST.replace("C3 IOUT VSS 0.3f", "C3 IOUT VSS"),
                                 NETLIST.replace("C3 IOUT VSS 0.3f", "C3 IOUT VSS lots"),
                                 NETLIST.replace("C3 IOUT VSS 0.3f", "C3 IOUT VSS -0.3f"),
                                 NETLIST.replace("C4 VG IOUT 4f", "C4 VG\n+ IOUT 4f")])
def test_garbled_netlist_fails(bad):
    with pytest.raises(reduce_extraction.NetlistError):
        reduce_extraction.reduce(bad, "core", "VSS", 1e-15)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "scripts/reduce_extraction.py", str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice"), "--cell", "core"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_npn_gets_the_schematics_selft_unless_given():
    text, _, _ = reduce_extraction.reduce(NETLIST, "core", "VSS", 1e-15)
    assert "X1 VG VG VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X2 IOUT VG VSS VSS npn13g2 nx=1 selft=1\n" in text
    assert text.count("selft=0") == 1


SHORTED = """.subckt core IOUT A B VSS
X1 A A A VSS npn13g2 nx=1
X2 B B E VSS npn13g2 nx=1
X3 A A A VSS npn13g2 nx=1
X4 IOUT VSS VSS VSS npn13g2 nx=1
X5 B B E VSS npn13g2 nx=1
X6 A A A VSS npn13g2 nx=1
X7 IOUT VSS VSS VSS npn13g2 nx=1
X8 A A A VSS npn13g2 nx=1 selft=1
.ends core
"""


def test_npn_with_base_on_emitter_joined_per_set_of_nets():
    text, _, _ = reduce_extraction.reduce(SHORTED, "core", "VSS", 1e-15)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines == ["X1 A A A VSS npn13g2 nx=1 selft=0 m=3",
                     "X2 B B E VSS npn13g2 nx=1 selft=0",
                     "X4 IOUT VSS VSS VSS npn13g2 nx=1 selft=0 m=2",
                     "X5 B B E VSS npn13g2 nx=1 selft=0",
                     "X8 A A A VSS npn13g2 nx=1 selft=1"]


def test_extracted_npn_with_its_own_m_fails():
    with pytest.raises(reduce_extraction.NetlistError):
        reduce_extraction.reduce(SHORTED.replace("X3 A A A VSS npn13g2 nx=1", "X3 A A A VSS npn13g2 nx=1 m=2"),
                                 "core", "VSS", 1e-15)
