"""Write a cell's layout: python -m sugarcells.layout cells/NAME.toml build/gds/NAME.gds"""

import sys

from sugarcells.cli import run
from sugarcells.layout import mim_array

if __name__ == "__main__":
    sys.exit(run(sys.argv, __doc__, mim_array.write_gds))
