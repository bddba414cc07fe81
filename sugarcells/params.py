"""Parameter files of the cells, cells/NAME.toml.

The layout generator and the netlist generator read the same file through
this module, so that a change of size reaches both views. It needs nothing
but the standard library, because it runs in both virtual environments.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sugarcells.tech import sky130 as tech

DUMMY = "-"


class ParameterError(ValueError):
    """A parameter file that can't be built, with the file and field named."""

    def __init__(self, path, field, message):
        super().__init__(f"{path}: {field}: {message}")
        self.path = str(path)
        self.field = field


@dataclass(frozen=True)
class MimArray:
    """A MIM unit array: unit size, group counts and the placement grid."""

    name: str
    unit_w: float
    unit_l: float
    groups: dict
    rows: tuple

    @property
    def columns(self):
        return len(self.rows[0])

    def sites(self):
        """Yield (column, row, group) for each inner site, row 0 at the bottom."""
        for index, row in enumerate(reversed(self.rows)):
            for column, group in enumerate(row):
                yield column, index, group

    def ports(self):
        """Port names in netlist order: each group's top and bottom plate, then VSS."""
        names = []
        for group in self.groups:
            names += [f"{group.upper()}_TOP", f"{group.upper()}_BOT"]
        return names + ["VSS"]


def _number(path, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(path, field, f"must be a number of um, got {value!r}")
    if not math.isfinite(value):
        raise ParameterError(path, field, f"must be finite, got {value!r}")
    return float(value)


def load_mim_array(path):
    """Read and check a mim_array parameter file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(path, "-", "file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(path, "-", f"not valid TOML ({error})") from None

    if data.get("primitive") != "mim_array":
        raise ParameterError(path, "primitive", f"must be \"mim_array\", got {data.get('primitive')!r}")

    unit = data.get("unit")
    if not isinstance(unit, dict):
        raise ParameterError(path, "unit", "missing table [unit] with w and l")
    sizes = {}
    for key in ("w", "l"):
        if key not in unit:
            raise ParameterError(path, f"unit.{key}", "missing")
        value = _number(path, f"unit.{key}", unit[key])
        if value < tech.MIM_MIN_SIDE:
            raise ParameterError(
                path, f"unit.{key}",
                f"{value} um is below the kit's smallest cap_mim_m3_1 side of {tech.MIM_MIN_SIDE} um")
        if value > tech.MIM_MAX_SIDE:
            raise ParameterError(
                path, f"unit.{key}",
                f"{value} um is above the kit's largest cap_mim_m3_1 side of {tech.MIM_MAX_SIDE} um")
        if abs(tech.snap(value) - value) > 1e-9:
            raise ParameterError(path, f"unit.{key}", f"{value} um is off the {tech.GRID} um grid")
        sizes[key] = value

    groups = data.get("groups")
    if not isinstance(groups, dict) or not groups:
        raise ParameterError(path, "groups", "missing table [groups] of unit counts")
    for name, count in groups.items():
        if not name.isidentifier() or name != name.lower():
            raise ParameterError(path, f"groups.{name}", "a group name is a lower-case identifier")
        if isinstance(count, bool) or not isinstance(count, int):
            raise ParameterError(path, f"groups.{name}", f"count must be an integer, got {count!r}")
        if count < 1:
            raise ParameterError(path, f"groups.{name}", f"count must be at least 1, got {count}")

    placement = data.get("placement")
    if not isinstance(placement, dict) or "rows" not in placement:
        raise ParameterError(path, "placement.rows", "missing")
    raw_rows = placement["rows"]
    if not isinstance(raw_rows, list) or not raw_rows or not all(isinstance(r, str) for r in raw_rows):
        raise ParameterError(path, "placement.rows", "must be a list of strings, one per row")
    rows = tuple(tuple(row.split()) for row in raw_rows)
    if len({len(row) for row in rows}) != 1 or not rows[0]:
        raise ParameterError(path, "placement.rows", "rows must all hold the same number of sites")

    found = {}
    for row_index, row in enumerate(rows):
        for site in row:
            if site == DUMMY:
                continue
            if site not in groups:
                raise ParameterError(
                    path, f"placement.rows[{row_index}]",
                    f"group {site!r} is placed but missing from [groups]")
            found[site] = found.get(site, 0) + 1
    for name, count in groups.items():
        if found.get(name, 0) != count:
            raise ParameterError(
                path, f"groups.{name}",
                f"[groups] gives {count} units but placement.rows holds {found.get(name, 0)}")

    return MimArray(path.stem, sizes["w"], sizes["l"], dict(groups), rows)
