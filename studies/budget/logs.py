"""What signoff's benches printed, read back for the error budget's scripts."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build" / "signoff" / "negbeta_adc" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")
NUMBER = r"[+-]?\d+(?:\.\d+)?(?:e[+-]?\d+)?"


class LogError(Exception):
    pass


def matches(path, prefix, pattern, error=LogError):
    """(line number, match) of every line of path that starts with prefix.

    A missing file, or such a line that pattern does not match whole, raises error.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith(prefix):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise error(f"{path}:{number}: unparsed line {line!r}")
        found.append((number, match))
    return found
