"""Write a cell's layout: python -m sugarcells.layout cells/NAME.toml build/gds/NAME.gds"""

import sys

from sugarcells.cli import run
from sugarcells.layout import current_mirror, diff_pair, mim_array, mos, ota
from sugarcells.params import CurrentMirror, DiffPair, MimArray, Mos, Ota

WRITERS = {
    MimArray: mim_array.write_gds,
    Mos: mos.write_gds,
    DiffPair: diff_pair.write_gds,
    CurrentMirror: current_mirror.write_gds,
    Ota: ota.write_gds,
}


def write(params, path):
    WRITERS[type(params)](params, path)


if __name__ == "__main__":
    sys.exit(run(sys.argv, __doc__, write))
