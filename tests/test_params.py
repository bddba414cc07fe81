"""Bad parameter files are refused with the file and the field named."""

import subprocess
import sys
from pathlib import Path

import pytest

from sugarcells.params import ParameterError, load_mim_array

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PYTHON_HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"


@pytest.mark.parametrize("name, field, text", [
    ("params_unknown_group", "placement.rows[1]", "'cx' is placed but missing from [groups]"),
    ("params_no_groups", "groups", "missing table [groups]"),
    ("params_count_fraction", "groups.ck", "must be an integer, got 8.5"),
    ("params_count_string", "groups.ck", "must be an integer, got '8'"),
    ("params_one_too_many", "groups.ck", "gives 4 units but placement.rows holds 5"),
    ("params_one_too_few", "groups.ck", "gives 4 units but placement.rows holds 3"),
    ("params_unit_small", "unit.w", "1.5 um is below"),
    ("params_garbled", "-", "not valid TOML"),
    ("params_ragged_rows", "placement.rows", "same number of sites"),
])
def test_bad_file(name, field, text):
    path = CASES / f"{name}.toml"
    with pytest.raises(ParameterError) as caught:
        load_mim_array(path)
    assert caught.value.field == field
    assert caught.value.path == str(path)
    assert str(caught.value).startswith(f"{path}: {field}: ")
    assert text in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "cap_array.toml"
    with pytest.raises(ParameterError) as caught:
        load_mim_array(path)
    assert str(caught.value) == f"{path}: -: file not found"


def test_unit_at_minimum_side():
    params = load_mim_array(CASES / "params_unit_minimum.toml")
    assert (params.unit_w, params.unit_l) == (2.0, 2.0)


def test_cap_array_loads():
    params = load_mim_array(ROOT / "cells" / "cap_array.toml")
    assert params.groups == {"ci": 3, "ck": 8, "cf0": 6, "cf1": 9, "cs": 3}
    assert (len(params.rows), params.columns) == (5, 7)


# both generators stop before writing anything
@pytest.mark.parametrize("python, package, suffix", [
    (Path(sys.executable), "sugarcells.layout", "gds"),
    (PYTHON_HDL21, "sugarcells.netlist", "spice"),
])
@pytest.mark.parametrize("name, field", [
    ("params_unknown_group", "placement.rows[1]"),
    ("params_one_too_many", "groups.ck"),
])
def test_command_refuses_bad_file(tmp_path, python, package, suffix, name, field):
    assert python.exists(), f"{python} is missing, run make venv"
    source = CASES / f"{name}.toml"
    target = tmp_path / "build" / f"{name}.{suffix}"
    result = subprocess.run([str(python), "-m", package, str(source), str(target)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert f"{source}: {field}: " in result.stderr
    assert not target.exists()
    assert not target.parent.exists()
