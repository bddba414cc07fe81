"""benches/cap_weights.sp on a made-up array of plain capacitors, against the same sums in Python."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from studies.budget.design import edge_margins
from sugarcells.model import Converter

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cap_weights.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

GROUPS = [f"{group}_{half}" for group in ("ci", "ck", "cf0", "cf1", "cs") for half in ("p", "n")]
NETS = [f"{group}_{plate}" for group in GROUPS for plate in ("top", "bot")]

# plate-to-plate capacitance of each group in fF, a little off its count of 100 fF units
OWN = {"ci_p": 300.4, "ci_n": 299.1, "ck_p": 801.2, "ck_n": 799.0, "cf0_p": 600.9,
       "cf0_n": 598.7, "cf1_p": 901.5, "cf1_n": 898.8, "cs_p": 300.2, "cs_n": 299.6}

# the largest coupling is within P, the largest P-N one between the Ck bottom plates
COUPLINGS = {("ci_p_top", "ck_p_top"): 2.5, ("ck_p_bot", "ck_n_bot"): 1.8,
             ("cf0_n_top", "cf1_p_top"): 0.7, ("ci_p_top", "ci_n_top"): 0.3}

FIGURE = re.compile(r"(\w+) = (\S+)")
PAIR = re.compile(r"(\w+_nets): (\w+) (\w+)")


def netlist(own=OWN, couplings=COUPLINGS, ports=NETS):
    """A cap_array subcircuit of plain capacitors, with 20 fF and more from every plate to VSS."""
    lines = [".subckt cap_array " + " ".join(net.upper() for net in ports) + " VSS"]
    for group, value in own.items():
        lines.append(f"C{group} {group}_top {group}_bot {value}f")
    for index, net in enumerate(NETS):
        lines.append(f"Cvss{index} {net} VSS {20 + index}f")
    for index, ((first, second), value) in enumerate(couplings.items()):
        lines.append(f"Cpair{index} {first} {second} {value}f")
    return "\n".join(lines + [".ends cap_array"]).upper() + "\n"


def simulate(tmp_path, cells):
    """Run the deck as signoff does, its title first and the cells before its body."""
    title, _, body = DECK.read_text().partition("\n")
    deck = tmp_path / "run.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n{cells}{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    output = result.stdout + result.stderr
    figures = {match.group(1): float(match.group(2)) for match in map(FIGURE.fullmatch, output.splitlines())
               if match}
    pairs = {match.group(1): (match.group(2), match.group(3)) for match in map(PAIR.fullmatch, output.splitlines())
             if match}
    return figures, pairs, output


def edges(own):
    """(edge_top, edge_bottom) of the centred map with both halves summed, Cs of P alone in the sample."""
    ci = own["ci_p"] + own["ci_n"]
    radix = (own["ck_p"] + own["ck_n"]) / ci - 1
    cf0 = (own["cf0_p"] + own["cf0_n"]) / ci
    cf1 = (own["cf1_p"] + own["cf1_n"]) / ci
    low, high = cf0 - cf1, 2 * cf0 - cf1
    weight = 2 * own["cs_p"] / ci
    cycle_bottom = (radix * low - high) / (radix ** 2 - 1)
    cycle_top = (radix * high - low) / (radix ** 2 - 1)
    return cycle_top - (2.5 * weight + low), (-0.5 * weight + low) - cycle_bottom


def expected(own=OWN, couplings=COUPLINGS):
    """Every figure of the deck and the two named pairs, from the capacitors alone."""
    on_net = {net: 20 + index for index, net in enumerate(NETS)}
    for (first, second), value in couplings.items():
        on_net[first] += value
        on_net[second] += value

    figures = {}
    for group in GROUPS:
        figures[f"{group}_ff"] = own[group]
        figures[f"{group}_top_stray_ff"] = on_net[f"{group}_top"]
        figures[f"{group}_bot_stray_ff"] = on_net[f"{group}_bot"]
    for half in ("p", "n"):
        figures[f"beta_{half}"] = own[f"ck_{half}"] / own[f"ci_{half}"] - 1
        for group in ("cf0", "cf1", "cs"):
            figures[f"{group}_ratio_{half}"] = own[f"{group}_{half}"] / own[f"ci_{half}"]

    def both(group):
        return own[f"{group}_p"] + own[f"{group}_n"]

    figures["beta"] = both("ck") / both("ci") - 1
    figures["edge_top"], figures["edge_bottom"] = edges(own)
    figures["edge_gain"] = 2 * own["cs_p"] / (both("cf1") - both("cf0"))

    ordered = sorted(couplings.items(), key=lambda item: -item[1])
    largest = ordered[0]
    largest_pn = next(item for item in ordered if item[0][0].split("_")[1] != item[0][1].split("_")[1])
    figures["coupling_max_ff"] = largest[1]
    figures["coupling_pn_max_ff"] = largest_pn[1]
    pairs = {"coupling_max_nets": largest[0], "coupling_pn_max_nets": largest_pn[0]}
    return figures, pairs


def test_figures_match_the_sums(tmp_path):
    figures, pairs, output = simulate(tmp_path, netlist())
    wanted, wanted_pairs = expected()
    assert set(figures) == set(wanted), output
    for name, value in wanted.items():
        assert figures[name] == pytest.approx(value, rel=5e-6, abs=1e-9), name
    assert pairs == wanted_pairs


# the greatest coupling in both orders, within a half and across the halves
@pytest.mark.parametrize("changes", [
    {},
    {("ck_p_bot", "ck_n_bot"): 3.1},
    {("ci_p_top", "ci_n_top"): 2.0},
    {("cf0_n_top", "cf1_p_top"): 2.2, ("ci_p_top", "ck_p_top"): 0.4},
])
def test_greatest_coupling_is_named(tmp_path, changes):
    couplings = COUPLINGS | changes
    figures, pairs, _ = simulate(tmp_path, netlist(couplings=couplings))
    wanted, wanted_pairs = expected(couplings=couplings)
    assert pairs == wanted_pairs
    for name in ("coupling_max_ff", "coupling_pn_max_ff"):
        assert figures[name] == pytest.approx(wanted[name], rel=5e-6)


# Ck of P one unit too large moves beta, beta_p and both edges, and nothing of N
def test_extra_unit_of_ck(tmp_path):
    own = OWN | {"ck_p": OWN["ck_p"] + 100}
    figures, _, _ = simulate(tmp_path, netlist(own=own))
    wanted, _ = expected(own=own)
    base, _ = expected()
    assert figures["beta_p"] == pytest.approx(wanted["beta_p"], rel=5e-6)
    assert figures["beta_n"] == pytest.approx(base["beta_n"], rel=5e-6)
    assert figures["beta"] - base["beta"] == pytest.approx(100 / (OWN["ci_p"] + OWN["ci_n"]), rel=1e-4)
    for name in ("edge_top", "edge_bottom"):
        assert figures[name] == pytest.approx(wanted[name], rel=1e-5)
        assert figures[name] < base[name] - 0.1


# Exact unit counts of 100 fF with one group changed, by hand:
#   nominal: low = -1, high = 1, B = 5/3, the two-cycle at -+1.5 and the images at -+1.5
#   Cs_P 1 % high: cs = 1.01, images at 2.5 cs - 1 = 1.525 and -0.5 cs - 1 = -1.505,
#     edge_gain 606/600 = 1.01
#   Cs_N 1 % high: nothing moves
#   Ck_P 8 fF high: B = 1608/600 - 1 = 1.68, the two-cycle at -+1/(B - 1) = -+1.4705882
#   Cf1_P and Cf1_N 1 % high: low = -1.03, high = 0.97, the two-cycle at
#     (B high - low)/(B^2 - 1) = 1.48875 and (B low - high)/(B^2 - 1) = -1.51125, the images
#     at 1.47 and -1.53, and edge_gain 600/(1818 - 1200) = 0.9708738
EXACT = {"ci_p": 300, "ci_n": 300, "ck_p": 800, "ck_n": 800, "cf0_p": 600, "cf0_n": 600,
         "cf1_p": 900, "cf1_n": 900, "cs_p": 300, "cs_n": 300}


@pytest.mark.parametrize("changes, top, bottom, gain", [
    ({}, 0.0, 0.0, 1.0),
    ({"cs_p": 303}, -0.025, -0.005, 1.01),
    ({"cs_n": 303}, 0.0, 0.0, 1.0),
    ({"ck_p": 808}, -0.0294118, -0.0294118, 1.0),
    ({"cf1_p": 909, "cf1_n": 909}, 0.01875, -0.01875, 0.9708738),
])
def test_edges_by_hand(tmp_path, changes, top, bottom, gain):
    figures, _, output = simulate(tmp_path, netlist(own=EXACT | changes, couplings={}))
    assert figures["edge_top"] == pytest.approx(top, abs=1e-6), output
    assert figures["edge_bottom"] == pytest.approx(bottom, abs=1e-6)
    assert figures["edge_gain"] == pytest.approx(gain, abs=1e-6)


def model_margins(own):
    """edge_margins of the error budget on a converter with the made-up array's ratios in each half."""
    ratios = {half.upper(): {"ci": own[f"ci_{half}"],
                             **{group: own[f"{group}_{half}"] / own[f"ci_{half}"]
                                for group in ("ck", "cf0", "cf1", "cs")}}
              for half in ("p", "n")}
    return edge_margins(Converter(ratios=ratios))


def total(own, half):
    return sum(own[f"{group}_{half}"] for group in ("ci", "ck", "cf0", "cf1", "cs"))


# The made-up array's halves differ by up to 0.5 %. The deck sums them as the differential
# integrator does, and the model solves each half's charge on its own, which agrees to first
# order in the mismatch as long as both summing nodes carry the same capacitance.
def test_edges_against_the_model_with_balanced_halves(tmp_path):
    own = OWN | {"cs_n": OWN["cs_n"] + total(OWN, "p") - total(OWN, "n")}
    figures, _, _ = simulate(tmp_path, netlist(own=own))
    top, bottom = model_margins(own)
    assert min(abs(top), abs(bottom)) > 5e-3
    assert figures["edge_top"] == pytest.approx(top, abs=3e-5)
    assert figures["edge_bottom"] == pytest.approx(bottom, abs=3e-5)


# When the summing nodes carry different totals, the common-mode step of Cs of P on phiT
# reaches u(0) in the model, d cs (x - 1/2) lower with d = (A_P - A_N)/(A_P + A_N). That term is
# the sample's error line, which array_map measures on the extracted array, and the deck
# leaves it out. Both signs of A_P - A_N are taken.
@pytest.mark.parametrize("changes", [{}, {"cs_n": OWN["cs_n"] + 20.0}])
def test_edges_against_the_model_with_unequal_halves(tmp_path, changes):
    own = OWN | changes
    figures, _, _ = simulate(tmp_path, netlist(own=own))
    top, bottom = model_margins(own)
    leak = (total(own, "p") - total(own, "n")) / (total(own, "p") + total(own, "n"))
    weight = 2 * own["cs_p"] / (own["ci_p"] + own["ci_n"])
    assert abs(leak * weight) > 1e-3
    assert figures["edge_top"] + 2.5 * leak * weight == pytest.approx(top, abs=3e-5)
    assert figures["edge_bottom"] + 0.5 * leak * weight == pytest.approx(bottom, abs=3e-5)


# the single-ended array has 11 ports, and the deck must not print a figure for it
def test_single_ended_array_prints_nothing(tmp_path):
    ports = [f"{group}_{plate}" for group in ("ci", "ck", "cf0", "cf1", "cs") for plate in ("top", "bot")]
    figures, pairs, output = simulate(tmp_path, netlist(ports=ports))
    assert "beta" not in figures and not pairs
    assert "error" in output.lower()
