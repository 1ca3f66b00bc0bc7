import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import tc_compare  # noqa: E402

RESULTS = """### spread

| figure | tt |
|---|---|
| vref_v | 1.0 |

### tc

| figure | slow_cold_vdd_1.8 | tt |
|---|---|---|
| trim_code | 8 | 9 |
| vref_at_m40c_v | 0.998025 | 0.999220 |
| vref_at_45c_v | 0.999213 | 1.000786 |
| vref_at_125c_v | 0.995829 | 0.999137 |
| tc_ppm | 20.555 | 9.998 |

### wake
"""


def test_known_differences_in_the_chosen_column(tmp_path, capsys):
    (tmp_path / "figures.txt").write_text("trim_code = 9\nvref_at_m40c_v = 0.999270\nvref_at_45c_v = 1.000786\n"
                                          "vref_at_125c_v = 0.999037\ntc_ppm = 10.1\n")
    (tmp_path / "results.md").write_text(RESULTS)
    assert tc_compare.main([str(tmp_path / "figures.txt"), str(tmp_path / "results.md"), "tt"]) == 0
    out = capsys.readouterr().out
    assert "| -40 | 0.999220 | 0.999270 | +0.050 |" in out
    assert "| 125 | 0.999137 | 0.999037 | -0.100 |" in out
    assert out.strip().endswith("largest_difference_mv = 0.100")


def test_column_is_taken_by_name():
    lines = tc_compare.table_column(RESULTS, "tc", "slow_cold_vdd_1.8")
    assert tc_compare.points(lines) == {-40: 0.998025, 45: 0.999213, 125: 0.995829}


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(tc_compare.CompareError):
        tc_compare.table_column(RESULTS, "tc", "fast_hot")
    with pytest.raises(tc_compare.CompareError):
        tc_compare.table_column("### line\n", "tc", "tt")
    with pytest.raises(tc_compare.CompareError):
        tc_compare.points(["vref_at_45c_v = nan-ish"])
    with pytest.raises(tc_compare.CompareError):
        tc_compare.points(["vref_at_45c_v = nan"])
    with pytest.raises(tc_compare.CompareError):
        tc_compare.points(["vref_at_45c_v = 1.0", "vref_at_45c_v = 1.1"])
    with pytest.raises(tc_compare.CompareError):
        tc_compare.compare({-40: 1.0, 125: 1.0}, {-40: 1.0, 45: 1.0})
    (tmp_path / "results.md").write_text(RESULTS)
    assert tc_compare.main([str(tmp_path / "none.txt"), str(tmp_path / "results.md"), "tt"]) == 1
