"""Write a cell's schematic netlist: python -m sugarcells.netlist cells/NAME.toml build/netlists/NAME.spice"""

import sys

import hdl21 as h

from sugarcells.cli import run
from sugarcells.netlist import mim_array


def write(params, path):
    with open(path, "w") as stream:
        h.netlist(mim_array.module(params), stream, fmt="spice")


if __name__ == "__main__":
    sys.exit(run(sys.argv, __doc__, write))
