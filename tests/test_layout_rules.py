import contextlib
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

from kapseg import layout_rules

ROOT = Path(__file__).resolve().parents[1]

# layer numbers typed out here, apart from the script's own table
NUMBERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell block": (46, 21),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}


def tie(x0, y0, x1, y1, contact=True):
    boxes = [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]
    if contact:
        boxes.append(("Cont", (x0 + 0.3, y0 + 0.3, x0 + 0.46, y0 + 0.46)))
    return boxes


def draw(path, boxes, cell="TOP"):
    library = gdstk.Library()
    top = library.new_cell(cell)
    for layer, (x0, y0, x1, y1) in boxes:
        number, datatype = NUMBERS[layer]
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(path)
    return path


def layout(tmp_path, boxes):
    """A layout that holds every layer the script needs, so only the boxes decide the figures."""
    base = tie(-200, -200, -199, -199) if not any(layer == "pSD" for layer, _ in boxes) else []
    if not any(layer == "Metal1" for layer, _ in boxes):
        base.append(("Metal1", (-300, -300, -299.8, -299.8)))
    return draw(tmp_path / "layout.gds", base + list(boxes))


def run(path, *options):
    return subprocess.run([sys.executable, "-m", "kapseg.layout_rules", str(path), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def measure(path, *options):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = layout_rules.main([str(path), *options])
    assert status == 0, errors.getvalue()
    return parse(output.getvalue())


def parse(text):
    figures, notes = {}, []
    for line in text.splitlines():
        if line.startswith("note: "):
            notes.append(line[6:])
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        assert match[1] not in figures
        figures[match[1]] = float(match[2])
    return figures, notes


# LU.b

def test_lu_b_known_distances(tmp_path):
    # N+ corner at 15.2 by 11.4 um from the tie corner (19.0 um), then 16.8 by 12.6 um (21.0 um)
    for scale, violations, worst in [(3.8, 0, 19.0), (4.2, 1, 21.0)]:
        boxes = tie(0, 0, 1, 1) + [("Activ", (5, 5, 1 + 4 * scale, 1 + 3 * scale))]
        figures, _ = measure(layout(tmp_path, boxes))
        assert figures["lu_b_violations"] == violations
        assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=0.005)


@pytest.mark.parametrize("half_gap, violations", [(20.0, 0), (21.0, 1), (19.5, 0)])
def test_lu_b_worst_point_between_two_ties(tmp_path, half_gap, violations):
    # the farthest point is the middle of the strip, not one of its corners
    right = 1 + 2 * half_gap
    boxes = tie(0, 0, 1, 50) + tie(right, 0, right + 1, 50) + [("Activ", (5, 10, right - 4, 20))]
    figures, _ = measure(layout(tmp_path, boxes))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(half_gap, abs=0.005)


@pytest.mark.parametrize("well", ["NWell", "PWell block"])
def test_lu_b_ignores_n_plus_in_a_well(tmp_path, well):
    near = ("Activ", (6, 0, 8, 1))
    far = ("Activ", (31, 0, 33, 1))
    figures, _ = measure(layout(tmp_path, tie(0, 0, 1, 1) + [near, far]))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(32.0, abs=0.005)
    figures, _ = measure(layout(tmp_path, tie(0, 0, 1, 1) + [near, far, (well, (29, -3, 36, 4))]))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(7.0, abs=0.005)


@pytest.mark.parametrize("mark", ["NWell", "PWell block", "no contact"])
def test_lu_b_tie_in_a_well_or_without_contact_is_no_tie(tmp_path, mark):
    n_plus = ("Activ", (10, 0, 12, 1))
    far = tie(-8, 0, -7, 1)
    figures, _ = measure(layout(tmp_path, [n_plus] + tie(14, 0, 15, 1) + far))
    assert figures["lu_b_worst_um"] == pytest.approx(4.0, abs=0.005)
    if mark == "no contact":
        near = tie(14, 0, 15, 1, contact=False)
    else:
        near = tie(14, 0, 15, 1) + [(mark, (13, -2, 16, 3))]
    figures, _ = measure(layout(tmp_path, [n_plus] + near + far))
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.005)
    assert figures["lu_b_violations"] == 0


def test_lu_b_n_plus_ring_around_a_tie(tmp_path):
    ring = [("Activ", (5, 5, 35, 10)), ("Activ", (5, 30, 35, 35)), ("Activ", (5, 5, 10, 35)), ("Activ", (30, 5, 35, 35))]
    figures, _ = measure(layout(tmp_path, ring + tie(19.5, 19.5, 20.5, 20.5)))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(14.5 * math.sqrt(2), abs=0.005)


@pytest.mark.parametrize("first, second, violations, worst", [
    (8.0, 13.0, 0, 13.0), (13.0, 8.0, 0, 13.0), (22.0, 25.0, 2, 25.0), (25.0, 22.0, 2, 25.0)])
def test_lu_b_worst_of_two_areas_in_either_order(tmp_path, first, second, violations, worst):
    boxes = tie(0, 0, 1, 1)
    for reach, y in [(first, 0), (second, 40)]:
        boxes += tie(0, y, 1, y + 1) if y else []
        boxes.append(("Activ", (3, y, 1 + reach, y + 1)))
    figures, _ = measure(layout(tmp_path, boxes))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=0.005)


def test_lu_b_p_plus_and_blocked_active_are_not_n_plus(tmp_path):
    boxes = tie(0, 0, 1, 1) + [("Activ", (5, 0, 6, 1)),
                               ("Activ", (40, 0, 41, 1)), ("pSD", (39.8, -0.2, 41.2, 1.2)),
                               ("Activ", (0, 40, 1, 41)), ("nSD block", (-1, 39, 2, 42))]
    figures, _ = measure(layout(tmp_path, boxes))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(5.0, abs=0.005)


def test_lu_b_without_n_plus_or_ties(tmp_path):
    figures, notes = measure(layout(tmp_path, tie(0, 0, 1, 1)))
    assert figures["lu_b_violations"] == 0
    assert "lu_b_worst_um" not in figures
    assert "no N+ active outside NWell" in notes

    boxes = tie(0, 0, 1, 1, contact=False) + [("Activ", (5, 0, 6, 1)), ("Activ", (9, 0, 10, 1)),
                                              ("Cont", (5.2, 0.2, 5.36, 0.36))]
    figures, _ = measure(draw(tmp_path / "untied.gds", boxes + [("Metal1", (0, 0, 0.2, 0.2))]))
    assert figures["lu_b_violations"] == 2
    assert math.isinf(figures["lu_b_worst_um"])


# wide-line spacing

def beside(layer, width, space, run, length=None):
    """A wide line and a 0.2 um (2 um on TopMetal2) neighbour facing it over run."""
    length = length or run + 4
    neighbour = 2.0 if layer == "TopMetal2" else 0.2
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 2, width + space + neighbour, 2 + run))]


def check_group(figures, notes, prefix, violations, smallest, note=None):
    assert figures[f"{prefix}_wide_space_violations"] == violations
    if smallest is None:
        assert f"{prefix}_wide_space_min_um" not in figures
        assert note in notes
    else:
        assert figures[f"{prefix}_wide_space_min_um"] == pytest.approx(smallest, abs=0.005)


@pytest.mark.parametrize("width, space, run, violations, smallest, note", [
    (0.31, 0.21, 1.5, 1, 0.21, None),
    (0.31, 0.23, 1.5, 0, 0.23, None),
    (0.31, 0.22, 1.5, 0, 0.22, None),
    (0.29, 0.21, 1.5, 0, None, "no wide Metal1 lines"),
    (0.30, 0.21, 1.5, 0, None, "no wide Metal1 lines"),
    (0.31, 0.21, 0.9, 0, None, "no Metal1 space beside a wide line over a long enough run"),
    (0.31, 0.21, 1.0, 0, None, "no Metal1 space beside a wide line over a long enough run"),
    (0.31, 0.21, 1.01, 1, 0.21, None),
    (10.5, 0.5, 12.0, 1, 0.5, None),
    (10.5, 0.61, 12.0, 0, 0.61, None),
    (10.5, 0.6, 12.0, 0, 0.6, None),
    (10.5, 0.5, 9.5, 0, 0.5, None),
    (9.9, 0.5, 12.0, 0, 0.5, None),
    (10.5, 0.2, 12.0, 2, 0.2, None),
])
def test_metal1_wide_space(tmp_path, width, space, run, violations, smallest, note):
    figures, notes = measure(layout(tmp_path, beside("Metal1", width, space, run)))
    check_group(figures, notes, "m1", violations, smallest, note)
    check_group(figures, notes, "mx", 0, None, "no Metal2 to Metal5 shapes")
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run, violations, smallest, note", [
    (0.40, 0.23, 1.5, 1, 0.23, None),
    (0.40, 0.25, 1.5, 0, 0.25, None),
    (0.40, 0.24, 1.5, 0, 0.24, None),
    (0.38, 0.23, 1.5, 0, None, "no wide Metal2 to Metal5 lines"),
    (0.40, 0.23, 0.9, 0, None, "no Metal2 to Metal5 space beside a wide line over a long enough run"),
    (10.5, 0.5, 11.0, 1, 0.5, None),
    (10.5, 0.61, 11.0, 0, 0.61, None),
    (10.5, 0.6, 11.0, 0, 0.6, None),
    (10.5, 0.5, 9.5, 0, 0.5, None),
    (10.5, 0.2, 11.0, 2, 0.2, None),
])
def test_metal2_to_5_wide_space(tmp_path, layer, width, space, run, violations, smallest, note):
    figures, notes = measure(layout(tmp_path, beside(layer, width, space, run)))
    check_group(figures, notes, "mx", violations, smallest, note)
    check_group(figures, notes, "m1", 0, None, "no wide Metal1 lines")
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("width, space, run, violations, smallest, note", [
    (5.5, 4.9, 55.0, 1, 4.9, None),
    (5.5, 5.1, 55.0, 0, 5.1, None),
    (5.5, 5.0, 55.0, 0, 5.0, None),
    (5.5, 4.9, 49.0, 0, None, "no TopMetal2 space beside a wide line over a long enough run"),
    (4.9, 4.9, 55.0, 0, None, "no wide TopMetal2 lines"),
])
def test_topmetal2_wide_space(tmp_path, width, space, run, violations, smallest, note):
    figures, notes = measure(layout(tmp_path, beside("TopMetal2", width, space, run)))
    check_group(figures, notes, "tm2", violations, smallest, note)
    check_group(figures, notes, "mx", 0, None, "no Metal2 to Metal5 shapes")


@pytest.mark.parametrize("overlap, violations", [(0.9, 0), (1.1, 1)])
def test_run_is_the_overlap_of_facing_edges(tmp_path, overlap, violations):
    # both edges are long, but they face each other over overlap only
    boxes = [("Metal1", (0, 0, 0.31, 10)), ("Metal1", (0.52, 10 - overlap, 0.72, 13 - overlap))]
    figures, _ = measure(layout(tmp_path, boxes))
    assert figures["m1_wide_space_violations"] == violations


def test_topmetal2_inside_inductor_is_not_checked(tmp_path):
    boxes = beside("TopMetal2", 5.5, 4.9, 55.0) + [("IND", (-1, -1, 6.5, 60))]
    figures, notes = measure(layout(tmp_path, boxes))
    check_group(figures, notes, "tm2", 0, None, "no wide TopMetal2 lines")


@pytest.mark.parametrize("layer, spaces, violations, smallest", [
    ("Metal1", (0.21, 0.25), 1, 0.21), ("Metal1", (0.25, 0.21), 1, 0.21),
    ("Metal1", (0.20, 0.215), 2, 0.20), ("Metal1", (0.215, 0.20), 2, 0.20),
    ("Metal3", (0.23, 0.30), 1, 0.23), ("Metal3", (0.30, 0.23), 1, 0.23),
])
def test_unequal_spaces_either_side(tmp_path, layer, spaces, violations, smallest):
    left, right = spaces
    boxes = [(layer, (0, 0, 0.5, 10)), (layer, (-left - 0.2, 2, -left, 6)), (layer, (0.5 + right, 3, 0.7 + right, 8))]
    figures, _ = measure(layout(tmp_path, boxes))
    prefix = "m1" if layer == "Metal1" else "mx"
    assert figures[f"{prefix}_wide_space_violations"] == violations
    assert figures[f"{prefix}_wide_space_min_um"] == pytest.approx(smallest, abs=0.005)


def test_two_wide_lines_facing_count_once(tmp_path):
    # the kit's deck, whose two-layer check is shielded, reports no marker here
    boxes = [("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.7, 0, 1.2, 5))]
    figures, _ = measure(layout(tmp_path, boxes))
    assert figures["m1_wide_space_violations"] == 1
    assert figures["m1_wide_space_min_um"] == pytest.approx(0.2, abs=0.005)


def test_touching_shapes_make_one_wide_line(tmp_path):
    boxes = [("Metal1", (0, 0, 0.2, 10)), ("Metal1", (0.2, 0, 0.4, 6)), ("Metal1", (0.2, 5, 0.4, 10)),
             ("Metal1", (0.61, 2, 0.81, 5))]
    figures, _ = measure(layout(tmp_path, boxes))
    assert figures["m1_wide_space_violations"] == 1
    assert figures["m1_wide_space_min_um"] == pytest.approx(0.21, abs=0.005)


def test_notch_counts_and_hole_is_not_a_slit(tmp_path):
    # U-shaped wide Metal1 with a 0.2 um notch 3 um deep
    notch = [("Metal1", (0, 0, 1.2, 0.5)), ("Metal1", (0, 0, 0.5, 3.5)), ("Metal1", (0.7, 0, 1.2, 3.5))]
    # Metal2 ring with an island 0.3 um from its inner wall
    ring = [("Metal2", (0, 10, 20, 15)), ("Metal2", (0, 25, 20, 30)), ("Metal2", (0, 10, 5, 30)),
            ("Metal2", (15, 10, 20, 30)), ("Metal2", (5.3, 16, 5.5, 24))]
    figures, _ = measure(layout(tmp_path, notch + ring))
    assert figures["m1_wide_space_violations"] == 1
    assert figures["m1_wide_space_min_um"] == pytest.approx(0.2, abs=0.005)
    assert figures["mx_wide_space_violations"] == 0
    assert figures["mx_wide_space_min_um"] == pytest.approx(0.3, abs=0.005)


def test_violations_add_up_over_groups(tmp_path):
    boxes = (beside("Metal1", 0.31, 0.21, 1.5) + [(layer, box) for layer, box in beside("Metal4", 0.5, 0.2, 3.0)]
             + [("TopMetal2", (x0 + 100, y0, x1 + 100, y1)) for _, (x0, y0, x1, y1) in beside("TopMetal2", 6, 3, 60)])
    figures, _ = measure(layout(tmp_path, boxes))
    assert (figures["m1_wide_space_violations"], figures["mx_wide_space_violations"],
            figures["tm2_wide_space_violations"], figures["wide_space_violations"]) == (1, 1, 1, 3)
    assert figures["tm2_wide_space_min_um"] == pytest.approx(3.0, abs=0.005)


def test_command_prints_only_figures_and_notes(tmp_path):
    result = run(layout(tmp_path, beside("Metal1", 0.31, 0.21, 1.5) + tie(0, 20, 1, 21) + [("Activ", (3, 20, 4, 21))]))
    assert result.returncode == 0, result.stderr
    figures, notes = parse(result.stdout)
    assert figures == {
        "lu_b_violations": 0, "lu_b_worst_um": pytest.approx(3.0, abs=0.005),
        "m1_wide_space_violations": 1, "m1_wide_space_min_um": pytest.approx(0.21, abs=0.005),
        "mx_wide_space_violations": 0, "tm2_wide_space_violations": 0, "wide_space_violations": 1}
    assert notes == ["no Metal2 to Metal5 shapes", "no TopMetal2 shapes"]


def test_shapes_in_placed_cells_count(tmp_path):
    library = gdstk.Library()
    leaf = library.new_cell("LEAF")
    for layer, (x0, y0, x1, y1) in beside("Metal1", 0.31, 0.21, 1.5) + tie(-30, 0, -29, 1) + [("Activ", (-11, 0, -10, 1))]:
        number, datatype = NUMBERS[layer]
        leaf.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    top = library.new_cell("TOP")
    top.add(gdstk.Reference(leaf, (0, 0), columns=2, rows=1, spacing=(100, 0)))
    path = tmp_path / "placed.gds"
    library.write_gds(path)
    figures, _ = measure(path)
    assert figures["m1_wide_space_violations"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.005)
    assert figures["lu_b_violations"] == 0


def test_edges_of_a_ring_skip_the_slit():
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (20, 20)), gdstk.rectangle((5, 5), (15, 15)), "not")
    assert len(ring) == 1
    edges, owner = layout_rules.boundary_edges([np.rint(ring[0].points).astype(np.int64)])
    lengths = np.hypot(edges[:, 2] - edges[:, 0], edges[:, 3] - edges[:, 1])
    assert sorted(lengths) == [10] * 4 + [20] * 4
    assert set(owner) == {0}
    # material on the left: the outer bottom edge runs in +x, the hole's bottom edge in -x
    bottom = {(x1, x2) for x1, y1, x2, y2 in edges.tolist() if y1 == y2 and y1 in (0, 5)}
    assert bottom == {(0, 20), (15, 5)}


# inputs that cannot be measured

def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not result.stdout.strip()


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_and_truncated_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(np.random.default_rng(7).integers(0, 256, 4000, dtype=np.uint8).tobytes())
    assert_fails(run(garbled))

    whole = layout(tmp_path, beside("Metal1", 0.31, 0.21, 1.5)).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    assert_fails(run(truncated))


@pytest.mark.parametrize("missing", ["Activ", "pSD", "Cont", "Metal1"])
def test_missing_layer_fails(tmp_path, missing):
    boxes = tie(0, 0, 1, 1) + [("Activ", (5, 0, 6, 1)), ("Metal1", (0, 0, 0.2, 1))]
    path = draw(tmp_path / "layers.gds", [box for box in boxes if box[0] != missing])
    assert_fails(run(path))


def test_top_cell_must_exist_and_be_unique(tmp_path):
    boxes = tie(0, 0, 1, 1) + [("Activ", (5, 0, 6, 1)), ("Metal1", (0, 0, 0.2, 1))]
    path = draw(tmp_path / "top.gds", boxes, cell="CORE")
    assert_fails(run(path, "--cell", "MISSING"))
    assert measure(path, "--cell", "CORE")[0]["lu_b_worst_um"] == pytest.approx(5.0, abs=0.005)

    library = gdstk.read_gds(path)
    library.new_cell("STRAY").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    library.write_gds(tmp_path / "two.gds")
    assert_fails(run(tmp_path / "two.gds"))
    assert measure(tmp_path / "two.gds", "--cell", "CORE")[0]["lu_b_worst_um"] == pytest.approx(5.0, abs=0.005)


def labelled(tmp_path, names):
    boxes = tie(0, 0, 1, 1) + [("Activ", (5, 0, 6, 1)), ("Metal1", (0, 0, 0.2, 1))]
    path = draw(tmp_path / "core.gds", boxes, cell="CORE")
    library = gdstk.read_gds(path)
    top = next(cell for cell in library.cells if cell.name == "CORE")
    for k, name in enumerate(names):
        top.add(gdstk.Label(name, (0.1, 0.1 * k), layer=8, texttype=25))
    library.write_gds(path)
    return path


def test_netlist_ports_must_be_labelled(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other X Y\n.ends other\n.subckt core IOUT VG\n+ AVDD VSS w=1u\n.ends core\n")
    path = labelled(tmp_path, ["IOUT", "VG", "AVDD", "VSS"])
    assert measure(path, "--cell", "CORE", "--netlist", str(netlist))[0]["lu_b_violations"] == 0

    path = labelled(tmp_path, ["IOUT", "AVDD", "VSS"])
    result = run(path, "--cell", "CORE", "--netlist", str(netlist))
    assert_fails(result)
    assert "VG" in result.stderr


def test_netlist_without_the_subcircuit_or_missing_fails(tmp_path):
    path = labelled(tmp_path, ["IOUT"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other IOUT\n.ends other\n")
    assert_fails(run(path, "--cell", "CORE", "--netlist", str(netlist)))
    assert_fails(run(path, "--cell", "CORE", "--netlist", str(tmp_path / "absent.spice")))
