"""Parameter file of the OTA: cells/ota.toml, its currents, and the refusals one field away from it."""

import tomllib
from pathlib import Path

import pytest

from sugarcells.params import Ota, ParameterError, load

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "cells" / "ota.toml"
DROP = object()


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return str(value).lower()
    return repr(value)


def dumps(data):
    """TOML of a file of plain keys and one level of tables of plain keys, as cells/ota.toml is."""
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items() if not isinstance(value, dict)]
    for name, table in data.items():
        if isinstance(table, dict):
            lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def variant(folder, keys, value):
    """cells/ota.toml with one key ("input.l", "gain" or "input") set to value, or dropped, written to folder."""
    data = tomllib.loads(SOURCE.read_text())
    *tables, key = keys.split(".")
    place = data
    for table in tables:
        place = place.setdefault(table, {})
    if value is DROP:
        del place[key]
    else:
        place[key] = value
    path = folder / "ota.toml"
    path.write_text(dumps(data))
    return path


def test_writer_gives_back_the_file(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text(dumps(tomllib.loads(SOURCE.read_text())))
    assert tomllib.loads(path.read_text()) == tomllib.loads(SOURCE.read_text())


def test_committed_file():
    ota = load(SOURCE)
    assert isinstance(ota, Ota)
    assert ota.devices["bias_n"].fingers == 1
    assert ota.devices["tail"].fingers == 36 * ota.devices["bias_n"].fingers
    # cells/ota.toml: ibias_ua 2.1 into bias_n of 1 finger, 2.1 uA a finger. tail is 36 x 1 = 36 fingers, 75.6 uA.
    # vbp_sink is 1 x 1 = 1 finger, 2.1 uA, into bias_p of 1 finger, 2.1 uA a finger; load is 18 x 1 = 18
    # fingers, 37.8 uA, so the two loads carry the tail's 75.6 uA.
    assert ota.ibias_ua == 2.1
    assert ota.current_ua("tail") == pytest.approx(75.6)
    assert ota.current_ua("load") == pytest.approx(37.8)


@pytest.mark.parametrize("keys, value, field, message", [
    ("input.l", 0.1, "input.l", "below the least length of 0.15 um for nfet_01v8"),
    ("input.l", 0.14, "input.l", "below the least length of 0.15 um for nfet_01v8"),
    ("input.w", 0.415, "input.w", "below the least width of 0.42 um for nfet_01v8"),
    ("vcp_sink.ratio", 1.5, "vcp_sink.ratio", "1.5 of the 1 fingers of bias_n is 1.5 fingers, not a whole number"),
    ("vcp_sink.ratio", 1e-10, "vcp_sink.ratio", "is no finger at all"),
    ("input.device", "nokit_fet", "input.device", "unknown device kind 'nokit_fet'"),
    ("input.device", "pfet_01v8", "input.device", "pfet_01v8 is not of the nfet kinds"),
    ("cascode_p.device", "nfet_01v8", "cascode_p.device", "which the cascode_p must be"),
    ("input", DROP, "input", "missing table [input]"),
    ("input.fingers", DROP, "input.fingers", "missing"),
    ("gain", 1, "gain", "unknown field"),
    ("input.finger", 8, "input.finger", "unknown field"),
    ("cos.w", 1.99, "cos.w", "below the kit's smallest cap_mim_m3_1 side of 2.0 um"),
    ("cc.l", 30.005, "cc.l", "above the kit's largest cap_mim_m3_1 side of 30.0 um"),
    ("bias_p.l", 0.24, "bias_p.l", "needs L >= 0.25 um, got 0.24"),
    ("cascode_p.l", 0.24, "cascode_p.l", "needs L >= 0.25 um, got 0.24"),
    ("bias_p.device", "pfet_01v8_lvt", "bias_p.device", "the bias_p is off in power-down"),
    ("cascode_p.device", "pfet_01v8_lvt", "cascode_p.device", "the cascode_p is off in power-down"),
])
def test_refused(tmp_path, keys, value, field, message):
    path = variant(tmp_path, keys, value)
    with pytest.raises(ParameterError) as caught:
        load(path)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"{path}: {field}: ")
    assert message in str(caught.value)


@pytest.mark.parametrize("keys, value, found", [
    ("input.l", 0.15, lambda ota: ota.devices["input"].l),
    ("input.w", 0.42, lambda ota: ota.devices["input"].w),
    ("cos.w", 2.0, lambda ota: ota.caps["cos"][0]),
    ("cc.l", 30.0, lambda ota: ota.caps["cc"][1]),
    ("bias_p.l", 0.25, lambda ota: ota.devices["load"].l),
    ("cascode_p.l", 0.25, lambda ota: ota.devices["cascode_p"].l),
])
def test_accepted_at_the_limit(tmp_path, keys, value, found):
    assert found(load(variant(tmp_path, keys, value))) == value


def test_whole_ratio_of_one_finger(tmp_path):
    assert load(variant(tmp_path, "vcp_sink.ratio", 2)).devices["vcp_sink"].fingers == 2


def test_half_ratio_of_two_fingers_is_one_finger(tmp_path):
    # bias_n drawn with 2 fingers, as a first version of cells/ota.toml had it
    path = variant(tmp_path, "bias_n.fingers", 2)
    text = path.read_text().replace("[vcp_sink]\nratio = 1\n", "[vcp_sink]\nratio = 0.5\n")
    assert "ratio = 0.5" in text
    path.write_text(text)
    assert load(path).devices["vcp_sink"].fingers == 1


def test_garbled_and_missing_files(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('primitive = "ota"\n[input\n')
    for path, message in ((garbled, "not valid TOML"), (tmp_path / "absent.toml", "file not found")):
        with pytest.raises(ParameterError) as caught:
            load(path)
        assert caught.value.field == "-"
        assert str(caught.value).startswith(f"{path}: -: {message}")
