import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import bgr_core  # noqa: E402


@pytest.fixture(scope="module")
def schematic():
    return bgr_core.read_schematic()


def test_values_with_suffixes_and_params():
    params = {"lsb_um": 5.1}
    assert bgr_core.value("2.72p", params) == pytest.approx(2.72e-12)
    assert bgr_core.value("80.68u", params) == pytest.approx(80.68e-6)
    assert bgr_core.value("1meg", params) == pytest.approx(1e6)
    assert bgr_core.value("{(8*lsb_um)*1e-6}", params) == pytest.approx(40.8e-6)
    with pytest.raises(ValueError):
        bgr_core.value("twelve", params)


def test_schematic_read_whole(schematic):
    ports, devices, wire_loads = schematic
    assert ports[0] == "IOUT" and ports[-2:] == ["AVDD", "VSS"]
    models = [device.model for device in devices]
    assert models.count("npn13G2") == 8 + 64 + 58 + 128 + 8 + 8
    assert models.count("rppd") == 9 and models.count("cap_cmim") == 4
    assert wire_loads == []
    r1f = next(device for device in devices if device.name == "XR1F")
    assert r1f.um("l") == pytest.approx(350.0) and r1f.nets == ["E2", "T3", "VSS"]


def test_every_device_has_a_group(schematic):
    groups = bgr_core.classify(schematic[1])
    assert sum(len(members) for members in groups.values()) == len(schematic[1])
    assert [d.name for d in groups["cascodes"]] == ["XMCA", "XMCB"]
    assert "XMVC" in [d.name for d in groups["pmos"]]


def test_unknown_device_fails(schematic):
    extra = bgr_core.Device("XMNEW", "sg13_hv_nmos", ["A", "B", "VSS", "VSS"], {"w": 1e-6, "l": 1e-6})
    with pytest.raises(SystemExit, match="XMNEW"):
        bgr_core.classify(schematic[1] + [extra])


def test_multiple_emitter_npn_fails(schematic):
    wide = bgr_core.Device("XQ3_9", "npn13G2", ["QC", "A", "VSS", "VSS"], {"nx": 8})
    with pytest.raises(SystemExit, match="Nx=8"):
        bgr_core.classify(schematic[1] + [wide])


def test_core_array_common_centroid(schematic):
    devices = bgr_core.classify(schematic[1])["npn_core"]
    grid = bgr_core.npn_plans("npn_core", devices)[0]
    places = {}
    for row, line in enumerate(grid):
        for column, unit in enumerate(line):
            places.setdefault(unit[0].split("_")[0], []).append((row, column))
    centroid = lambda points: tuple(sum(p[i] for p in points) / len(points) for i in (0, 1))  # noqa: E731
    assert len(places["XQ1"]) == 8 and len(places["XQ2"]) == 64
    assert centroid(places["XQ1"]) == pytest.approx(centroid(places["XQ2"]))
    ring = [(r, c) for r, c in places["XQD"]]
    assert all(r in (0, len(grid) - 1) or c in (0, len(grid[0]) - 1) for r, c in ring)


def test_dummy_count_must_match_ring(schematic):
    devices = [d for d in bgr_core.classify(schematic[1])["npn_core"] if d.name != "XQD_58"]
    with pytest.raises(SystemExit, match="58 units"):
        bgr_core.npn_plans("npn_core", devices)


@pytest.mark.parametrize("target", bgr_core.STRIP_TARGETS)
def test_resistor_strips_add_up(schematic, target):
    devices = bgr_core.classify(schematic[1])["resistors"]
    plan = bgr_core.resistor_plan(devices, target)
    for device in devices:
        total = sum(length for length, name in plan["strips"] if name == device.name)
        assert total == pytest.approx(device.um("l"), abs=1e-6)
    names = [name for _, name in plan["strips"]]
    assert names[0] is None and names[-1] is None
    # R2's four parts and R1's fixed part mirror about the binary segments in the middle
    matched = names[1:names.index(None, 1)]
    binary = ["XR1S3", "XR1S2", "XR1S1", "XR1S0"]
    outer = [name for name in matched if name not in binary]
    assert outer == outer[::-1]
    middle = len(outer) // 2
    assert sorted(matched[middle:middle + 4]) == sorted(binary)


@pytest.mark.parametrize("target", bgr_core.STRIP_TARGETS)
def test_resistor_chains_join_their_terminals(schematic, target):
    devices = bgr_core.classify(schematic[1])["resistors"]
    plan = bgr_core.resistor_plan(devices, target)
    for device in devices:
        ends = [plan["ends"][i] for i, (_, name) in enumerate(plan["strips"]) if name == device.name]
        reached, frontier = {device.nets[0]}, [device.nets[0]]
        while frontier:
            net = frontier.pop()
            for bottom, top in ends:
                for here, there in ((bottom, top), (top, bottom)):
                    if here == net and there not in reached:
                        reached.add(there)
                        frontier.append(there)
        assert device.nets[1] in reached
        assert len(reached) == len(ends) + 1
    assert all(ends == ("VSS", "VSS") for ends, (_, name) in zip(plan["ends"], plan["strips"]) if name is None)


def test_npn_of_m_units_is_read_as_that_many_cells(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A VSS\nXQD A A A VSS npn13G2 Nx=1 selft=0 m=3\n"
                    "XM1 A A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends cell\n")
    _, devices, _ = bgr_core.read_schematic(path, "cell")
    assert [device.name for device in devices] == ["XQD_1", "XQD_2", "XQD_3", "XM1"]
    assert all("m" not in device.params for device in devices)


def test_m_on_a_mos_is_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A VSS\nXM1 A A VSS VSS sg13_hv_nmos w=1u l=1u m=2\n.ends cell\n")
    with pytest.raises(SystemExit, match="m=2"):
        bgr_core.read_schematic(path, "cell")


def test_fold_strips_take_their_order_on_their_own_tracks():
    # as drawn before: D between FA and FB
    tracks = {"VSS": 0, "FA": 1, "D": 2, "FB": 3, "OTA": 4}
    assert bgr_core.fold_order(tracks) == {"VSS": 0, "FA": 1, "D": 2, "OTA": 3, "FB": 4}
    # the other way round it is put right too
    assert bgr_core.fold_order({"OTA": 0, "FB": 1, "D": 2, "FA": 3}) == {"FA": 0, "D": 1, "OTA": 2, "FB": 3}


def test_fold_strips_left_alone_where_a_track_is_shared():
    # TL reuses D's track after D's span ends: permuting would move TL's neighbour, so nothing moves
    tracks = {"FA": 0, "D": 1, "TL": 1, "FB": 2, "OTA": 3}
    assert bgr_core.fold_order(tracks) == tracks
    assert bgr_core.fold_order({"D": 0, "VSS": 1}) == {"D": 0, "VSS": 1}


def test_supply_side_trunks_come_first_in_their_order():
    nets = ["VSS", "A", "OTA", "B", "D", "AVDD", "PD", "DL"]
    assert sorted(nets, key=bgr_core.trunk_order) == ["AVDD", "D", "DL", "OTA", "VSS", "A", "B", "PD"]


class _Cap:
    def __init__(self, name, length):
        self.name, self.length = name, length

    def um(self, key):
        assert key == "l"
        return self.length


def test_capacitors_stack_below_the_first_and_skip_busy_levels():
    big, small = _Cap("XCC", 40.0), _Cap("XCB", 9.6)
    # no busy levels: the second sits gap below the first
    placed = bgr_core.capacitor_offsets([small, big], [], 50.0)
    assert [device.name for device, _ in placed] == ["XCC", "XCB"]
    assert placed[1][1] == pytest.approx(-20.0 - 3.0 - 4.8)
    # port levels all along below it: it moves above the first instead
    busy = [y / 2 for y in range(0, 60)]
    placed = bgr_core.capacitor_offsets([big, small], busy, 50.0)
    assert placed[1][1] > 20.0


def test_capacitors_with_no_free_place_fail():
    busy = [y / 4 for y in range(-400, 800)]
    with pytest.raises(SystemExit):
        bgr_core.capacitor_offsets([_Cap("XCC", 40.0), _Cap("XCB", 9.6)], busy, 50.0)
