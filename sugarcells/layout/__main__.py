"""Write a cell's layout: python -m sugarcells.layout cells/NAME.toml build/gds/NAME.gds"""

import sys
from pathlib import Path

from sugarcells.layout import mim_array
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
    target.parent.mkdir(parents=True, exist_ok=True)
    try:
        mim_array.write_gds(params, target)
    except ValueError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
