"""Hdl21 netlist of a MIM unit array, one cap_mim_m3_1 instance per unit.

Hdl21 writes a MIM's multiplicity as mf, which LVS does not multiply by, so
every unit, dummies included, is its own instance with mf = 1. The first
terminal of the kit's device is the top plate (capm), the second the met3
bottom plate.
"""

import hdl21 as h
import sky130_hdl21 as sky130
from hdl21.prefix import MILLI

from sugarcells.params import DUMMY


def module(params, name=None):
    """Build the Hdl21 module of a MimArray parameter set."""
    array = h.Module(name=name or params.name)
    for port in params.ports():
        array.add(h.Port(), name=port)
    vss = getattr(array, "VSS")

    unit = sky130.Sky130MimParams(
        w=round(params.unit_w * 1000) * MILLI,
        l=round(params.unit_l * 1000) * MILLI,
        mf=1,
    )
    counts = {}
    for column, row, group in params.sites():
        if group == DUMMY:
            continue
        index = counts.get(group, 0)
        counts[group] = index + 1
        top = getattr(array, f"{group.upper()}_TOP")
        bottom = getattr(array, f"{group.upper()}_BOT")
        array.add(sky130.primitives.MIM_M3(unit)(p=top, n=bottom), name=f"c{group}_{index}")

    # dummies of the ring and the inner sites, both plates on VSS
    dummies = 2 * (params.columns + len(params.rows)) + 4
    dummies += sum(1 for _, _, group in params.sites() if group == DUMMY)
    for index in range(dummies):
        array.add(sky130.primitives.MIM_M3(unit)(p=vss, n=vss), name=f"cdummy_{index}")
    return array
