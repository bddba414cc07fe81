"""Write the report of `make mc` from the cap_weights samples that signoff left, and print it.

Each sample's run log gives the figures and its deck the seed that signoff gave it.
Every figure is held against the row of signoff/negbeta_adc.toml (or its locked
include) that judges it over samples, as mean ± 3 sigma inside the row's limits,
with sigma taken over n - 1 as signoff takes it. The exit code is 1 when a band
lies outside its row, and 2 when a sample can't be read.
"""

import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugarcells.checks.hand_capacitance import NUMBER  # noqa: E402

USAGE = "python scripts/mc_report.py SPEC_DIR REPORT COMMAND"
BENCH = "cap_weights"
FIGURES = ("beta", "beta_p", "beta_n", "edge_gain", "edge_top", "edge_bottom")
CONFIG = ROOT / "signoff" / "negbeta_adc.toml"

SAMPLE = re.compile(r"tt_sample_(\d+)")
SEED = re.compile(r"\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE)


class SampleError(Exception):
    """A sample whose log or deck does not give what the report needs."""


def read_sample(folder):
    """Return (seed, {figure: value}) of one sample's folder."""
    log, deck = folder / "run.log", folder / "run.sp"
    for path in (log, deck):
        if not path.is_file():
            raise SampleError(f"{path}: file not found")

    seeds = SEED.findall(deck.read_text(errors="replace"))
    if len(seeds) != 1:
        raise SampleError(f"{deck}: no single .option seed line")

    pattern = re.compile(r"\s*(" + "|".join(FIGURES) + r")\s*=(.*)")
    values = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        match = pattern.fullmatch(line)
        if not match:
            continue
        name, raw = match.group(1), match.group(2).strip()
        if not NUMBER.fullmatch(raw) or not math.isfinite(float(raw)):
            raise SampleError(f"{log}:{number}: {name}: {raw!r} is not a finite number")
        if name in values:
            raise SampleError(f"{log}:{number}: {name}: printed twice")
        values[name] = float(raw)
    for name in FIGURES:
        if name not in values:
            raise SampleError(f"{log}: no line \"{name} = NUMBER\"")
    return int(seeds[0]), values


def read_samples(spec_dir):
    """Return [(sample, seed, values)] of every tt_sample_N folder of the bench, by N."""
    bench = Path(spec_dir) / BENCH
    folders = sorted((int(match.group(1)), path) for path in bench.glob("tt_sample_*")
                     if (match := SAMPLE.fullmatch(path.name)))
    if not folders:
        raise SampleError(f"{bench}: no tt_sample_N folder")
    samples = []
    for sample, folder in folders:
        seed, values = read_sample(folder)
        samples.append((sample, seed, values))
    return samples


def sample_rows(config=CONFIG):
    """Return {figure: row} of the 3sigma rows over samples of the bench, the include read too."""
    rows = {}
    files = [Path(config)]
    while files:
        data = tomllib.loads(files.pop().read_text())
        included = data.get("include", [])
        files += [ROOT / path for path in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench == BENCH and row.get("samples") and row.get("statistic") == "3sigma":
                rows[figure] = row
    return rows


def summary(values):
    """Mean, sigma over n - 1, 3 sigma, least and greatest of a list of values."""
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "spread": 3 * sigma, "least": min(values), "greatest": max(values)}


def judge(figures, row):
    """Return (row and limits, result, passed) of one figure, passed being None where no row judges it."""
    if row is None:
        return "no row", "not judged", None
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    inside = low <= figures["mean"] - figures["spread"] and figures["mean"] + figures["spread"] <= high
    return f"{row['name']}: {low:.7g} to {high:.7g}", "inside" if inside else "outside", inside


def seed_text(seeds):
    ordered = sorted(seeds)
    if ordered == list(range(ordered[0], ordered[0] + len(ordered))):
        return f"{ordered[0]} to {ordered[-1]}"
    return ", ".join(str(seed) for seed in ordered)


def source_text():
    """The commit the samples ran on, and whether the working tree differed from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"the working tree after {head}" if changed else head


def report(samples, rows, command, source):
    seeds = [seed for _, seed, _ in samples]
    lines = [
        "# Mismatch samples of cap_weights",
        "",
        f"Written by scripts/mc_report.py after `{command}`, which ran on {source}.",
        f"signoff ran benches/cap_weights.sp on the extracted cap_array at tt for {len(samples)} mismatch samples,"
        f" with the seeds {seed_text(seeds)} as each sample's deck gives them.",
        "Every figure is held against the row that judges it over samples, with mean ± 3σ inside the row's limits"
        " and σ over n − 1 as signoff takes it.",
        "",
        "| figure | mean | σ | 3σ | least | greatest | mean − 3σ | mean + 3σ | row and limits | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    failed = False
    for name in FIGURES:
        figures = summary([values[name] for _, _, values in samples])
        limits, result, passed = judge(figures, rows.get(name))
        failed = failed or passed is False
        lines.append(
            f"| {name} | {figures['mean']:.6f} | {figures['sigma']:.3e} | {figures['spread']:.3e}"
            f" | {figures['least']:.6f} | {figures['greatest']:.6f}"
            f" | {figures['mean'] - figures['spread']:.6f} | {figures['mean'] + figures['spread']:.6f}"
            f" | {limits} | {result} |")
    return "\n".join(lines) + "\n", failed


def main(argv):
    if len(argv) != 4:
        print(f"usage: {USAGE}", file=sys.stderr)
        return 2
    spec_dir, path, command = argv[1:]
    try:
        samples = read_samples(spec_dir)
    except SampleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if len(samples) < 2:
        print(f"error: {spec_dir}: one sample gives no sigma", file=sys.stderr)
        return 2

    text, failed = report(samples, sample_rows(), command, source_text())
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
