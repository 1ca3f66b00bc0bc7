import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
RUN = pathlib.Path("ihp-sg13g2") / "kapseg_ctrl" / "base"

spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_route_clean():
    assert flow.route_violations(CASES / "route_clean.json") == {"drc_violations": 0, "antenna_violations": 0}


def test_route_counts_not_swapped():
    # the last DRC count, not an iteration's; nets, not pins or diodes
    assert flow.route_violations(CASES / "route_dirty.json") == {"drc_violations": 3, "antenna_violations": 2}


@pytest.mark.parametrize("case", ["route_no_antenna.json", "route_text_count.json", "route_cut.json", "absent.json"])
def test_route_unread_fails(case):
    with pytest.raises(flow.ReportError):
        flow.route_violations(CASES / case)


def test_route_negative_or_fraction_fails(tmp_path):
    for value in ("-1", "0.5", "true"):
        path = tmp_path / "route.json"
        path.write_text('{"detailedroute__route__drc_errors": %s, '
                        '"detailedroute__antenna__violating__nets": 0}' % value)
        with pytest.raises(flow.ReportError):
            flow.route_violations(path)


def test_worst_group_in_either_order():
    slacks = flow.corner_slacks(CASES / "slack.rpt")
    assert slacks == {
        ("setup", "slow"): 991.9055,  # second group
        ("hold", "slow"): 0.3797,  # first group
        ("setup", "fast"): -1.25,  # negative, first group
        ("hold", "fast"): 0.0971,
    }


def test_corners_kept_apart():
    slacks = flow.corner_slacks(CASES / "slack_fast_first.rpt")
    assert slacks[("setup", "slow")] == 992.5302 and slacks[("setup", "fast")] == 992.8079
    assert slacks[("hold", "slow")] == 0.2931 and slacks[("hold", "fast")] == 0.0630


@pytest.mark.parametrize("case", ["slack_no_fast_hold.rpt", "slack_no_paths.rpt", "slack_cut.rpt", "absent.rpt"])
def test_slack_unread_fails(case):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(CASES / case)


def test_section_twice_fails(tmp_path):
    path = tmp_path / "slack.rpt"
    path.write_text((CASES / "slack.rpt").read_text() + "\nhold fast\nclk 0.2000\n")
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(path)


def built(tmp_path, route="route_dirty.json", slack="slack.rpt"):
    work = tmp_path / "flow"
    for folder in ("logs", "reports", "results"):
        (work / folder / RUN).mkdir(parents=True)
    shutil.copy(CASES / route, work / "logs" / RUN / "5_2_route.json")
    shutil.copy(CASES / slack, work / "reports" / RUN / "6_corner_slack.rpt")
    (work / "results" / RUN / "6_final.gds").write_bytes(b"\0")
    return work


def test_figures_slow_then_fast(tmp_path):
    work = built(tmp_path, slack="slack_fast_first.rpt")
    assert flow.figures(work / "reports" / RUN, work / "logs" / RUN) == [
        ("drc_violations", "3"), ("antenna_violations", "2"),
        ("setup_slack_ns", "992.5302"), ("setup_slack_ns", "992.8079"),
        ("hold_slack_ns", "0.2931"), ("hold_slack_ns", "0.0630"),
    ]


def read_only(tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py"), "--read-only"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})


def test_script_prints_figures(tmp_path):
    built(tmp_path)
    result = read_only(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "drc_violations = 3", "antenna_violations = 2", "setup_slack_ns = 991.9055",
        "setup_slack_ns = -1.2500", "hold_slack_ns = 0.3797", "hold_slack_ns = 0.0971"]


@pytest.mark.parametrize("damage", ["route", "slack", "gds"])
def test_script_fails_and_prints_no_figure(tmp_path, damage):
    work = built(tmp_path)
    {"route": work / "logs" / RUN / "5_2_route.json", "slack": work / "reports" / RUN / "6_corner_slack.rpt",
     "gds": work / "results" / RUN / "6_final.gds"}[damage].unlink()
    result = read_only(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error: flow:" in result.stderr
