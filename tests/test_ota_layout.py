"""Layout of the OTA from cells/ota.toml: pins, the two halves, the devices and the refusals."""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from sugarcells.checks.rings import check_file
from sugarcells.layout import mim_array, ota
from sugarcells.layout.painter import Painter
from sugarcells.params import MimArray, load_ota
from sugarcells.tech import sky130 as tech

from layout_extract import dbu, region

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "cells" / "ota.toml"
DRAWN_LAYERS = [name for name in tech.LAYERS if "." not in name]
# the nets of the left half (the side of input_p) and their twins
TWINS = {("XN", "XP"), ("YN", "YP"), ("OUTN", "OUTP"), ("GP", "GN"), ("INP", "INN"), ("CRLN", "CRLP"),
         ("CRRN", "CRRP")}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "ota.gds"
    params = load_ota(SOURCE)
    ota.write_gds(params, path)
    layout = kdb.Layout()
    layout.read(str(path))
    return params, path, layout, layout.top_cell()


def placements(cell):
    return {placement.property(ota.NAME_PROPERTY): placement for placement in cell.each_inst()}


def shapes_of(layout, placement, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    shapes = kdb.Region(placement.cell.begin_shapes_rec(index)).merged()
    return shapes.transformed(placement.cplx_trans)


def write_variant(folder, old, new):
    text = SOURCE.read_text()
    assert text.count(old) == 1, old
    path = folder / "ota.toml"
    path.write_text(text.replace(old, new))
    return path


def generate(source, target):
    return subprocess.run([sys.executable, "-m", "sugarcells.layout", str(source), str(target)],
                          cwd=ROOT, capture_output=True, text=True)


def test_every_port_is_labelled_once_on_metal(written):
    params, _, layout, cell = written
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        index = layout.find_layer(*tech.LAYERS[f"{metal}.label"])
        if index is None:
            continue
        shapes = region(layout, cell, metal)
        pins = region(layout, cell, f"{metal}.pin")
        for text in cell.shapes(index).each():
            point = kdb.Region(kdb.Box(text.text.trans.disp, text.text.trans.disp).enlarged(1, 1))
            assert not (point & shapes).is_empty(), text.text.string
            assert not (point & pins).is_empty(), text.text.string
            found.setdefault(text.text.string, []).append(metal)
    assert sorted(found) == sorted(params.ports())
    assert all(metals == ["met2"] for metals in found.values()), found


def test_sub_cells_keep_no_labels(written):
    # a sub-cell's D or S would join the nets of every device that shares its name
    _, _, layout, cell = written
    labelled = set()
    for other in layout.each_cell():
        for name in tech.LAYERS:
            index = layout.find_layer(*tech.LAYERS[name])
            if name.endswith((".label", ".pin")) and index is not None and not other.shapes(index).is_empty():
                labelled.add(other.name)
    assert labelled == {cell.name}


def test_labels_at_the_cells_edge(written):
    _, _, layout, cell = written
    index = layout.find_layer(*tech.LAYERS["met2.label"])
    box = cell.dbbox()
    right_half = {right for row in ota.CHANNEL if len(row) == 2 for right in row[1:]}
    for text in cell.shapes(index).each():
        x = text.dtext.trans.disp.x
        if text.dtext.string in right_half:
            assert box.right - x < ota.PIN_LENGTH, text.dtext.string
        else:
            assert x - box.left < ota.PIN_LENGTH, text.dtext.string


def test_halves_are_mirror_images_about_the_axis(written):
    _, _, layout, cell = written
    placed = placements(cell)
    mirror = kdb.ICplxTrans(1.0, 180.0, True, 0, 0)
    for left, right in ota.PAIRS:
        assert placed[left].cplx_trans.is_mirror() and not placed[right].cplx_trans.is_mirror()
        for name in DRAWN_LAYERS:
            own = shapes_of(layout, placed[left], name)
            twin = shapes_of(layout, placed[right], name)
            assert own.count() == twin.count(), (left, name)
            assert (own ^ twin.transformed(mirror)).is_empty(), (left, right, name)

        # the left-hand one of each pair lies wholly left of the axis
        assert placed[left].bbox().right < 0 < placed[right].bbox().left


def test_centre_straddles_the_axis(written):
    _, _, _, cell = written
    box = placements(cell)[ota.CENTRE].dbbox()
    assert abs(box.left + box.right) <= 2 * tech.GRID


def test_devices_below_the_channel_and_capacitors_above_it(written):
    _, _, layout, cell = written
    index = layout.find_layer(*tech.LAYERS["met2"])
    tracks = [shape.dbox for shape in cell.shapes(index).each()]
    bottom = min(box.bottom for box in tracks)
    top = max(box.top for box in tracks)
    assert region(layout, cell, "diff").bbox().top * tech.DBU < bottom
    assert region(layout, cell, "tap").bbox().top * tech.DBU < bottom
    for polygon in region(layout, cell, "capm").each():
        assert polygon.bbox().bottom * tech.DBU > top


def test_channel_is_its_own_mirror_image_with_the_halves_swapped(written):
    _, _, layout, cell = written
    index = layout.find_layer(*tech.LAYERS["met2"])
    rows = {}
    for shape in cell.shapes(index).each():
        box = shape.dbox
        rows.setdefault(round(box.center().y, 3), []).append(box)
    filled = [row for row in ota.CHANNEL if row]
    assert len(rows) == len(filled)
    for row, y in zip(filled, sorted(rows)):
        tracks = sorted(rows[y], key=lambda box: box.left)
        assert len(tracks) == len(row), row
        if len(row) == 1:
            assert tracks[0].left == -tracks[0].right, row
        else:
            left, right = tracks
            assert left.right < 0 < right.left, row
            assert (left.left, left.right) == (-right.right, -right.left), row


def test_rows_of_two_hold_the_twins_left_half_first():
    assert {row for row in ota.CHANNEL if len(row) == 2} == TWINS
    order = [row[0] if row else "" for row in ota.CHANNEL]
    assert abs(order.index("GP") - order.index("OUTN")) > 1
    for net in ("CMC", "CRLN", "CRRN"):
        assert order[order.index(net) - 1] == order[order.index(net) + 1] == "", net


def test_every_finger_and_capacitor_is_drawn(written):
    params, _, layout, cell = written
    gates = region(layout, cell, "diff") & region(layout, cell, "poly")
    fingers = sum(params.devices[role].fingers for _, role, _, _, _ in ota.DEVICES)
    assert gates.count() == fingers + 2 * ota.LOAD_DUMMIES

    capm = region(layout, cell, "capm")
    sides = sorted((round(box.width() * tech.DBU, 3), round(box.height() * tech.DBU, 3))
                   for box in (polygon.bbox() for polygon in capm.each()))
    assert sides == sorted(params.caps[role] for _, role, _, _ in ota.CAPS)


def test_met3_keeps_clear_of_every_capm_but_its_own_plate(written):
    _, _, layout, cell = written
    capm = region(layout, cell, "capm")
    met3 = region(layout, cell, "met3")
    plates = kdb.Region()
    for polygon in met3.each():
        if not (kdb.Region(polygon) & capm).is_empty():
            plates.insert(polygon)
    others = met3 - plates
    assert others.separation_check(capm, dbu(tech.CAPM_UNRELATED_MET3_SPACE)).is_empty()


def test_every_device_sits_in_its_ring(written):
    params, path, _, _ = written
    text, failures = check_file(path)
    assert failures == []
    fingers = sum(params.devices[role].fingers for _, role, _, _, _ in ota.DEVICES)
    assert f"{fingers + 2 * ota.LOAD_DUMMIES} devices" in text


def test_the_generator_writes_it(tmp_path):
    result = generate(SOURCE, tmp_path / "ota.gds")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ota.gds").exists()


@pytest.mark.parametrize("old, new, message", [
    ('[input]\ndevice = "nfet_01v8"', '[input]\ndevice = "pfet_01v8"', "input.device"),
    ("[load]\nratio = 18", "[load]\nratio = 17", "even number of fingers"),
    ("[tail]\nratio = 36", "[tail]\nratio = 35", "drawn in two halves"),
    ('[bias_p]\ndevice = "pfet_01v8"\nw = 2.0\nl = 1.0', '[bias_p]\ndevice = "pfet_01v8"\nw = 2.0\nl = 0.515',
     "l of at least 0.52 um"),
    ("[cos]\nw = 30.0", "[cos]\nw = 30.5", "cos.w"),
    ("ibias_ua = 2.1", "ibias_ua = [", "not valid TOML"),
])
def test_a_bad_file_is_refused(tmp_path, old, new, message):
    source = write_variant(tmp_path, old, new)
    target = tmp_path / "out" / "ota.gds"
    result = generate(source, target)
    assert result.returncode == 1
    assert message in result.stderr
    assert not target.exists()


def test_the_least_length_of_the_loads_is_drawn(tmp_path):
    source = write_variant(tmp_path, '[bias_p]\ndevice = "pfet_01v8"\nw = 2.0\nl = 1.0',
                           '[bias_p]\ndevice = "pfet_01v8"\nw = 2.0\nl = 0.52')
    result = generate(source, tmp_path / "ota.gds")
    assert result.returncode == 0, result.stderr


def test_a_missing_file_is_refused(tmp_path):
    result = generate(tmp_path / "absent.toml", tmp_path / "ota.gds")
    assert result.returncode == 1
    assert "file not found" in result.stderr


def scratch():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("scratch")
    return layout, cell, Painter(layout, cell)


def test_a_pin_too_low_for_a_via1_is_refused():
    _, _, paint = scratch()
    low = ota.VIA1_PAD_ACROSS - tech.GRID
    with pytest.raises(ValueError, match="too low for a via1"):
        ota.stub(paint, "met1", kdb.DBox(0, 0, 2, low), None, 1.0, 5.0)
    ota.stub(paint, "met1", kdb.DBox(0, 0, 2, ota.VIA1_PAD_ACROSS), None, 1.0, 5.0)


def test_a_pin_on_met4_is_refused():
    _, _, paint = scratch()
    with pytest.raises(ValueError, match="no via stack from a pin on met4"):
        ota.stub(paint, "met4", kdb.DBox(0, 0, 2, 1), None, 1.0, 5.0)


def test_a_label_off_its_pin_is_refused():
    layout, cell, paint = scratch()
    paint.box("met1.pin", 0, 0, 1, 1)
    cell.shapes(layout.layer(*tech.LAYERS["met1.label"])).insert(kdb.DText("D", kdb.DTrans(3.0, 3.0)))
    with pytest.raises(ValueError, match="pin D of scratch has 0 pin boxes"):
        ota.take_pins(layout, cell)


def test_the_buses_of_a_channel_take_their_vias_by_place():
    layout, cell, paint = scratch()
    for index, name in enumerate(("GA", "GB", "DA", "DB")):
        paint.label("met2", name, 0, index * 0.4, 5, index * 0.4 + 0.26)
    sides = {name: side for name, _, _, side in ota.take_pins(layout, cell)}
    assert sides == {"GA": "down", "GB": "left", "DA": "right", "DB": "up"}


def test_columns_stay_apart():
    pins = [(name, "met1", kdb.DBox(0.2 * index, 0, 0.2 * index + 0.3, 0.3), None)
            for index, name in enumerate(("GA", "DA", "S", "B"))]
    columns = sorted(ota.columns_for(pins, 1.0))
    assert len(columns) == 4
    assert min(b - a for a, b in zip(columns, columns[1:])) >= ota.COLUMN_PITCH - 1e-9


def test_a_twin_row_across_the_axis_is_refused(monkeypatch):
    rows = [row for row in ota.CHANNEL if row not in (("VSS",), ("TAIL",))] + [("TAIL", "VSS")]
    monkeypatch.setattr(ota, "CHANNEL", tuple(rows))
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(ValueError, match="TAIL or VSS reaches past the axis"):
        ota.draw(layout, load_ota(SOURCE))


def test_a_net_missing_from_the_channel_is_refused(monkeypatch):
    monkeypatch.setattr(ota, "CHANNEL", tuple(row for row in ota.CHANNEL if row != ("NB",)))
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(ValueError, match=r"nets \['NB'\] are not the channel's"):
        ota.draw(layout, load_ota(SOURCE))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_columns_of_a_mim_unit_lie_beyond_it_the_highest_pin_nearest(order):
    pins = [("TOP", "met3", kdb.DBox(8, 9, 10, 9.4), None),
            ("VSS", "met3", kdb.DBox(8, 8, 10, 8.4), None),
            ("BOT", "met1", kdb.DBox(8, -1, 10, -0.6), None)]
    pins = [pins[index] for index in order]
    columns = dict(zip((pin[0] for pin in pins), ota.columns_for(pins, 10.0)))
    assert 10.0 < columns["TOP"] < columns["VSS"] < columns["BOT"]


def test_units_that_meet_above_the_channel_are_refused(monkeypatch):
    pairs = [pair for pair in ota.PAIRS if pair != ("cr_n", "cr_p")]
    pairs.insert(pairs.index(("cc_n", "cc_p")) + 1, ("cr_n", "cr_p"))
    monkeypatch.setattr(ota, "PAIRS", tuple(pairs))
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(ValueError, match="cr_n and cc_n overlap above the channel"):
        ota.draw(layout, load_ota(SOURCE))


@pytest.mark.parametrize("names", ["DGSBB", "BBSGD"])
def test_a_mos_devices_body_lies_between_gate_source_and_drain(names):
    box = kdb.DBox(0, 0, 3, 0.3)
    pins = [(name, "met1", box, None) for name in names]
    columns = sorted(zip(ota.columns_for(pins, 3.0), names))
    assert "".join(name for _, name in columns) == "GBSBD"
    assert min(b - a for (a, _), (b, _) in zip(columns, columns[1:])) >= ota.COLUMN_PITCH - 1e-9


def test_a_far_via1_lands_at_the_pins_left_end():
    layout, cell, paint = scratch()
    ota.stub(paint, "met1", kdb.DBox(0, 0, 1, 0.4), "far", 3.0, 5.0)
    via = region(layout, cell, "via1").bbox()
    assert via.center().x == dbu(ota.VIA1_PAD / 2)


@pytest.mark.parametrize("shields, labels", [(True, ["CC_BOT", "CC_TOP", "VSS"]), (False, ["CC_BOT", "CC_TOP"])])
def test_a_lone_unit_without_shields_has_its_plates_alone(shields, labels):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    unit = mim_array.draw(layout, MimArray("cc", 2.0, 2.0, {"cc": 1}, (("cc",),)), ring=False, shields=shields)
    found = sorted(text.dtext.string for metal in ("met1", "met3")
                   for text in unit.shapes(layout.layer(*tech.LAYERS[f"{metal}.label"])).each())
    assert found == labels
    assert region(layout, unit, "capm").count() == 1


def test_a_met2_pin_of_no_known_place_is_refused():
    _, _, paint = scratch()
    with pytest.raises(ValueError, match="no place for a via2"):
        ota.stub(paint, "met2", kdb.DBox(0, 0, 2, 0.26), None, 1.0, 5.0)


@pytest.mark.parametrize("ring, rows", [(True, (("cc",),)), (False, (("cc", "-"),))])
def test_an_array_without_shields_takes_no_dummies(ring, rows):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(ValueError, match="no VSS track for dummies"):
        mim_array.draw(layout, MimArray("cc", 2.0, 2.0, {"cc": 1}, rows), ring=ring, shields=False)
