import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import scale_param  # noqa: E402

TEXT = ".subckt core A\nXR A B VSS rppd l={(r2top_um)*1e-6}\n.param r1f_um=350 r2top_um=827 r2bot_um=2481\n.ends\n"


def test_named_values_scaled_and_others_kept():
    text = scale_param.scale(TEXT, ["r2top_um", "r2bot_um"], 1.03)
    assert ".param r1f_um=350 r2top_um=851.81 r2bot_um=2555.43\n" in text
    assert "l={(r2top_um)*1e-6}" in text


def test_a_name_that_is_a_suffix_of_another_is_not_touched():
    text = scale_param.scale(".param xr2top_um=5 r2top_um=10\n", ["r2top_um"], 2)
    assert text == ".param xr2top_um=5 r2top_um=20\n"


@pytest.mark.parametrize("names", [["r3_um"], ["r2top_um", "r2top_um_x"]])
def test_missing_name_fails(names):
    with pytest.raises(scale_param.ParamError):
        scale_param.scale(TEXT, names, 1.03)


def test_expression_is_refused():
    with pytest.raises(scale_param.ParamError):
        scale_param.scale(".param r2top_um={2*a}\n", ["r2top_um"], 1.03)


def test_command_fails_on_missing_file(tmp_path):
    assert scale_param.main([str(tmp_path / "absent"), str(tmp_path / "out"), "a", "--factor", "2"]) == 1
    assert not (tmp_path / "out").exists()
