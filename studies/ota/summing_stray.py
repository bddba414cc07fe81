"""How much of the summing nodes' stray a variant of the array removes, and the OTA current that saves.

Each half's stray is split by the net at the other end of each capacitor line. Against a variant's
extracted netlist it checks that no coupling from a top plate to another group's bottom plate grows,
and takes f, the single-pole time constant and the OTA current through sugarcells.checks.ota_hand.

    .venv/bin/python studies/ota/summing_stray.py [VARIANT_NETLIST]
"""

import math
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sugarcells.checks import ota_hand  # noqa: E402
from sugarcells.checks.hand_capacitance import FigureError, read_named  # noqa: E402
from sugarcells.params import ParameterError, load, load_mim_array  # noqa: E402

NETLIST = ROOT / "build/signoff/negbeta_adc/netlists/cap_array.spice"
SPEC = ROOT / "build/signoff/negbeta_adc/spec"
OTA_PARAMS = ROOT / "cells/ota.toml"
ARRAY_PARAMS = ROOT / "cells/cap_array.toml"
SUBCKT = "cap_array"
# Magic ties its substrate node to ground through Rsubstrate, so the bench sees it as AC ground
SUBSTRATE = "UNTIED_SUBSTRATE"
VSS = "VSS"

# The input pair's gm against its current along the OTA's own bias: ota_dc at tt with IBIAS 2.2 uA
# in place of 2.4 uA (benches/ota_dc.py --params with ibias_ua = 2.2, header and netlist of the
# signoff run). The other point is today's ota_dc log.
REDUCED_IBIAS_UA = 2.2
REDUCED_GM = 7.50602e-04
REDUCED_ID = 3.70324e-05
REDUCED_CURRENT_UA = 84.919

KINDS = ("own plates", "VSS", "substrate", "other half's top", "another group's bottom, own half",
         "another group's bottom, other half")


def plate(net):
    """(group, half, "TOP" or "BOT") of a plate net such as CF0_P_TOP, or None."""
    parts = net.split("_")
    if len(parts) == 3 and parts[2] in ("TOP", "BOT"):
        return tuple(parts)
    return None


def read_capacitors(path):
    """(ports, {(net, net): fF}) of the capacitor lines of the array's subcircuit, nets sorted in each key."""
    ports, lines = ota_hand.array_capacitors(path)
    found = Counter()
    for one, two, value, where, name in lines:
        ends = tuple(sorted((one, two)))
        for net in ends:
            if net != SUBSTRATE and net not in ports:
                raise FigureError(f"{where}: {name}: {net} is neither a port of {SUBCKT} nor its substrate")
        if ends[0] == ends[1]:
            raise FigureError(f"{where}: {name}: both ends on {ends[0]}")
        found[ends] += value
    return ports, found


def tops_of(array):
    """{half: the top nets of that half, upper case}, from the parameter file's groups."""
    if not array.halves:
        raise FigureError(f"{ARRAY_PARAMS}: the array has no halves")
    return {half.upper(): {f"{name.upper()}_TOP" for name in array.groups if name.endswith("_" + half)}
            for half in array.halves}


def kind(top, other):
    """Which kind of stray a line from top net top to net other is."""
    if other == VSS:
        return "VSS"
    if other == SUBSTRATE:
        return "substrate"
    group, half, side = plate(other)
    own_group, own_half, _ = plate(top)
    if side == "TOP":
        return "other half's top"
    if (group, half) == (own_group, own_half):
        return "own plates"
    return "another group's bottom, " + ("own half" if half == own_half else "other half")


def breakdown(ports, capacitors, tops):
    """{half: Counter of KINDS}, and {half: fF between two top nets of that half}."""
    for nets in tops.values():
        missing = sorted(nets - set(ports))
        if missing:
            raise FigureError(f"{SUBCKT}: no port {', '.join(missing)}")
    strays, inside = {}, {}
    for half, nets in tops.items():
        strays[half] = Counter({name: 0.0 for name in KINDS})
        inside[half] = 0.0
        for (one, two), value in capacitors.items():
            if one in nets and two in nets:
                inside[half] += value
            elif one in nets or two in nets:
                top, other = (one, two) if one in nets else (two, one)
                if other != VSS and other != SUBSTRATE and plate(other) is None:
                    raise FigureError(f"{SUBCKT}: {top} meets {other}, which is no plate, VSS or substrate")
                strays[half][kind(top, other)] += value
    return strays, inside


def foreign_couplings(capacitors):
    """[(fF, top net, bottom net)] of every line between a top plate and another group's bottom plate."""
    found = []
    for (one, two), value in capacitors.items():
        first, second = plate(one), plate(two)
        if first and second and {first[2], second[2]} == {"TOP", "BOT"} and first[:2] != second[:2]:
            top, bottom = (one, two) if first[2] == "TOP" else (two, one)
            found.append((value, top, bottom))
    if not found:
        raise FigureError(f"{SUBCKT}: no coupling between a top plate and another group's bottom plate")
    return sorted(found, reverse=True)


def own_wiring(capacitors, array):
    """{group: fF between its own two plates outside the units}."""
    found = {}
    for name in array.groups:
        key = tuple(sorted((f"{name.upper()}_TOP", f"{name.upper()}_BOT")))
        if key not in capacitors:
            raise FigureError(f"{SUBCKT}: no wiring between the plates of {name}")
        found[name] = capacitors[key]
    return found


def settling(parts, stray, gm):
    """(f, C_L in fF, tau in ns) of ota_hand's estimate with another stray."""
    f = parts["ci"] / (parts["ctot"] + stray) * parts["cos"] / (parts["cos"] + parts["cg"])
    load_ff = (parts["ci"] * (1 - f) + parts["cc"] + parts["cr"] + ota_hand.COMPARATOR_FF
               + parts["series"] + parts["junctions"])
    return f, load_ff, load_ff * 1e-6 / (f * gm)


def study(path, array, gm):
    ports, capacitors = read_capacitors(path)
    tops = tops_of(array)
    strays, inside = breakdown(ports, capacitors, tops)
    parts = ota_hand.estimate(OTA_PARAMS, ARRAY_PARAMS, path, gm)

    # the same sums as make check-ota, and its f and tau again from them
    for half, stray in strays.items():
        checked = parts["strays"][half.lower()]
        if not math.isclose(sum(stray.values()), checked, rel_tol=1e-9):
            raise FigureError(f"{path}: half {half} sums to {sum(stray.values()):.4f} fF here,"
                              f" {checked:.4f} fF in ota_hand")
    f, load_ff, tau = settling(parts, parts["stray"], gm)
    if not (math.isclose(f, parts["f"], rel_tol=1e-12) and math.isclose(tau, parts["tau_ns"], rel_tol=1e-12)):
        raise FigureError("the estimate of sugarcells.checks.ota_hand no longer matches this script's")

    # the other half's summing node moves the opposite way, so a top-to-top line between the halves
    # loads each half twice over in differential settling
    differential = max(sum(stray.values()) + stray["other half's top"] for stray in strays.values())
    return {"path": path, "strays": strays, "inside": inside, "foreign": foreign_couplings(capacitors),
            "own": own_wiring(capacitors, array), "parts": parts,
            "check": (f, load_ff, tau), "differential": settling(parts, differential, gm)}


def print_breakdown(results):
    halves = list(results[0]["strays"])
    heads = [f"{half} {label}" for label in ("today", "variant")[:len(results)] for half in halves]
    print("Summing-node stray, capacitor lines from a half's top nets by their other end (fF)")
    print(f"  {'':<38}" + "".join(f"{head:>12}" for head in heads))
    for name in KINDS + ("total, as make check-ota sums it",):
        row = [sum(result["strays"][half].values()) if name.startswith("total") else result["strays"][half][name]
               for result in results for half in halves]
        print(f"  {name:<38}" + "".join(f"{value:12.2f}" for value in row))
    row = [result["inside"][half] for result in results for half in halves]
    print(f"  {'top to top inside the half, no load':<38}" + "".join(f"{value:12.2f}" for value in row))


def print_foreign(results):
    print("Couplings between a top plate and another group's bottom plate")
    for label, result in zip(("today", "variant"), results):
        foreign = result["foreign"]
        value, top, bottom = foreign[0]
        print(f"  {label:<8} {len(foreign)} lines, sum {sum(line[0] for line in foreign):.3f} fF,"
              f" largest {value:.4f} fF ({top} to {bottom})")
    if len(results) == 2:
        today, variant = (result["foreign"] for result in results)
        grown = (sum(line[0] for line in variant) > sum(line[0] for line in today) or variant[0][0] > today[0][0])
        print(f"  the variant's sum and largest {'grow' if grown else 'do not grow'}")
        before = {(top, bottom): value for value, top, bottom in today}
        new = [(value, top, bottom) for value, top, bottom in variant if (top, bottom) not in before]
        for value, top, bottom in new:
            print(f"  new in the variant: {value:.4f} fF, {top} to {bottom}")
        moves = [results[1]["own"][name] - results[0]["own"][name] for name in results[0]["own"]]
        print(f"  wiring between a group's own plates moves by {min(moves):+.4f} to {max(moves):+.4f} fF")


def gm_exponent(op, ibias):
    """k of gm ~ Id^k between today's operating point and the reduced-IBIAS run.

    Both points must come from one design: the pair's current follows IBIAS by the finger ratios.
    """
    today, reduced = op["op_input_id"] / ibias, REDUCED_ID / REDUCED_IBIAS_UA
    if ibias == REDUCED_IBIAS_UA or not math.isclose(today, reduced, rel_tol=0.01):
        raise FigureError(f"the reduced-IBIAS point ({REDUCED_ID * 1e6:g} uA at {REDUCED_IBIAS_UA} uA) is not"
                          f" of the design that ota_dc ran ({op['op_input_id'] * 1e6:g} uA at {ibias} uA), run it again")
    return math.log(op["op_input_gm"] / REDUCED_GM) / math.log(op["op_input_id"] / REDUCED_ID)


def print_settling(results, gm, op, ibias, exponent):
    print(f"Feedback factor and single-pole settling at tt, gm_in {gm * 1e3:.4f} mS (ota_dc at tt)")
    for label, key in (("as make check-ota counts it", "check"), ("other half's top counted twice", "differential")):
        for name, result in zip(("today", "variant"), results):
            f, load_ff, tau = result[key]
            print(f"  {label:<31} {name:<8} f {f:.5f}, C_L {load_ff:.2f} fF, tau {tau:.3f} ns")
    if len(results) < 2:
        return

    tau_today = results[0]["differential"][2]
    tau_variant = results[1]["differential"][2]
    needed = gm * tau_variant / tau_today
    print(f"The variant at today's tau {tau_today:.3f} ns (other half's top twice) needs gm_in {needed * 1e3:.4f} mS,"
          f" {needed / gm:.4f} of today's")
    print(f"  gm against Id along the OTA's bias, from ota_dc at tt: IBIAS {ibias} uA gm {gm * 1e3:.4f} mS"
          f" Id {op['op_input_id'] * 1e6:.2f} uA, IBIAS {REDUCED_IBIAS_UA} uA gm {REDUCED_GM * 1e3:.4f} mS"
          f" Id {REDUCED_ID * 1e6:.2f} uA, so gm ~ Id^{exponent:.3f} (gm/Id {gm / op['op_input_id']:.1f} /V)")
    for label, power in (("that law", exponent), ("weak inversion, gm ~ Id", 1.0), ("square law, gm ~ Id^0.5", 0.5)):
        ratio = (needed / gm) ** (1 / power)
        saving = op["current_ua"] * (1 - ratio)
        pair = 2 * op["op_input_id"] * 1e6 * (1 - ratio)
        print(f"  {label:<26} Id {op['op_input_id'] * 1e6 * ratio:6.2f} uA, IBIAS {ibias * ratio:.3f} uA,"
              f" OTA {op['current_ua'] * ratio:6.2f} uA against {op['current_ua']:.2f} uA: saves {saving:.2f} uA"
              f" with every branch on IBIAS, {pair:.2f} uA in the pair alone")
    print(f"  ota_dc at IBIAS {REDUCED_IBIAS_UA} uA printed current_ua {REDUCED_CURRENT_UA} uA")


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        array = load_mim_array(ARRAY_PARAMS)
        dc, _ = ota_hand.read_logs(SPEC)
        op = dc["tt"]
        op.update(read_named(SPEC / "ota_dc/tt/command.log", ["op_input_id"], zero_allowed=False))
        gm = op["op_input_gm"]
        ibias = load(OTA_PARAMS).ibias_ua
        exponent = gm_exponent(op, ibias)
        results = [study(NETLIST, array, gm)]
        if len(argv) == 2:
            results.append(study(Path(argv[1]), array, gm))
    except (ParameterError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"today: {NETLIST.relative_to(ROOT)}")
    if len(results) == 2:
        print(f"variant: {results[1]['path']}")
    print(f"logs: {SPEC.relative_to(ROOT)}/ota_dc/tt and ota_settling/tt, parameters:"
          f" {OTA_PARAMS.relative_to(ROOT)}, {ARRAY_PARAMS.relative_to(ROOT)}")
    print()
    print_breakdown(results)
    print()
    print_foreign(results)
    print()
    print_settling(results, gm, op, ibias, exponent)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
