"""Write a cell's schematic netlist: python -m sugarcells.netlist cells/NAME.toml build/netlists/NAME.spice"""

import os
import sys
from pathlib import Path

import hdl21 as h

from sugarcells.netlist import mim_array
from sugarcells.params import ParameterError, load_mim_array


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        params = load_mim_array(source)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # written beside the target and moved on success, so make never sees half a netlist
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    try:
        with open(partial, "w") as stream:
            h.netlist(mim_array.module(params), stream, fmt="spice")
        os.replace(partial, target)
    finally:
        partial.unlink(missing_ok=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
