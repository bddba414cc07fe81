"""Layout of cap_array as the generator writes it to GDS."""

import tomllib
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from sugarcells.layout import mim_array
from sugarcells.params import DUMMY, load_mim_array
from sugarcells.tech import sky130 as tech

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "cells" / "cap_array.toml"

PORTS = {
    "CI_TOP": "met3", "CK_TOP": "met3", "CF0_TOP": "met3", "CF1_TOP": "met3", "CS_TOP": "met3",
    "CI_BOT": "met1", "CK_BOT": "met1", "CF0_BOT": "met1", "CF1_BOT": "met1", "CS_BOT": "met1",
    "VSS": "met3",
}
METALS = ("met1", "met2", "met3", "met4")


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """Write cap_array to GDS and read it back."""
    path = tmp_path_factory.mktemp("layout") / "cap_array.gds"
    mim_array.write_gds(load_mim_array(SOURCE), path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def shapes(layout, cell, name):
    """Yield (shape, transformation into the top cell) on a layer of the tech module."""
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        yield iterator.shape(), iterator.trans()
        iterator.next()


def capm_boxes(layout, cell):
    boxes = []
    for shape, trans in shapes(layout, cell, "capm"):
        assert shape.is_box() or shape.polygon.is_box()
        boxes.append(shape.bbox().transformed(trans))
    return boxes


def test_capm_units(gds):
    layout, cell = gds
    boxes = capm_boxes(layout, cell)
    assert len(boxes) == 63
    size = round(6.0 / layout.dbu)
    assert Counter((box.width(), box.height()) for box in boxes) == {(size, size): 63}


@pytest.mark.parametrize("port", PORTS)
def test_port_label_and_pin(gds, port):
    layout, cell = gds
    metal = PORTS[port]

    found = {name: [] for name in METALS}
    for name in METALS:
        for shape, trans in shapes(layout, cell, f"{name}.label"):
            if shape.is_text() and shape.text.string == port:
                found[name].append(trans * shape.text.trans.disp)
    assert {name: len(points) for name, points in found.items() if points} == {metal: 1}

    # pin box and drawn metal under the label
    point = kdb.Point(found[metal][0])
    for layer in (f"{metal}.pin", metal):
        under = [shape for shape, trans in shapes(layout, cell, layer)
                 if shape.bbox().transformed(trans).contains(point)]
        assert under, f"no {layer} under {port}"


def test_group_centroids_at_array_centre(gds):
    layout, cell = gds
    data = tomllib.loads(SOURCE.read_text())
    rows = [row.split() for row in data["placement"]["rows"]]

    centres = {(box.center().x, box.center().y) for box in capm_boxes(layout, cell)}
    xs = sorted({x for x, _ in centres})
    ys = sorted({y for _, y in centres})
    assert (len(xs), len(ys)) == (len(rows[0]) + 2, len(rows) + 2)
    assert len(centres) == len(xs) * len(ys)

    # row 0 of the file is the top inner row, the ring adds one site each side
    members = {group: [] for group in data["groups"]}
    for file_row, row in enumerate(rows):
        for column, group in enumerate(row):
            if group != DUMMY:
                members[group].append((xs[column + 1], ys[len(rows) - file_row]))

    centre = (Fraction(xs[0] + xs[-1], 2), Fraction(ys[0] + ys[-1], 2))
    for group, sites in members.items():
        assert len(sites) == data["groups"][group]
        centroid = (Fraction(sum(x for x, _ in sites), len(sites)),
                    Fraction(sum(y for _, y in sites), len(sites)))
        assert centroid == centre, group
