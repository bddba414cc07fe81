"""Current, leakage and switch columns of the error budget, and the OTA's gm and settling.

Run from the repository root: .venv/bin/python studies/budget/columns.py [--side N] [--vr V]
Device figures are those of doc/studies/device_figures.md (studies/devices/run.py).
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from studies.budget.design import DESIGN, UNITS, edge_margin_spread, unit_capacitance  # noqa: E402
from sugarcells.integrator import PERIOD, SPLIT  # noqa: E402
from sugarcells.model import LENGTH, S, THETAS, Converter  # noqa: E402

VDD = 1.8
CLOCK = 10e6
OXIDE = 8.3e-15  # F/um2, 3.9 e0 over 4.15 nm

# phase times left for settling in a 100 ns clock: phiA, and late phiB in which the left plates
# sample, each less the switches' edges
TRANSFER_TIME = (SPLIT.phia[1] - SPLIT.phia[0]) * PERIOD - 5e-9
SAMPLE_TIME = (SPLIT.late[1] - SPLIT.late[0]) * PERIOD - 4e-9

# on-resistance at ss_cold, kOhm um (device_figures.md)
RON = {
    ("nfet_01v8", 0.5): 2.61,
    ("tgate_lvt", 0.8): 20.2,
    ("tgate_lvt", 0.9): 24.7,
    ("tgate_lvt", 1.0): 15.9,
    # worst over 0.6 to 1.4 V, at 0.86 V
    ("tgate_lvt", "swing"): 27.8,
}

# off leakage per um at ff_hot
LEAK = {
    "nfet_01v8": 91.8e-12,
    "nfet_01v8_lvt": 497e-12,
    "pfet_01v8 L 0.25": 2.68e-12,
    "pfet_01v8_lvt L 0.35": 418e-9,
}

# what ota_dc printed as current_ua (VDD and IBIAS) with IBIAS 2.1 uA, signoff of make on the
# working tree of the clock split (doc/ota.md)
OTA_MEASURED = {"tt": 81.117e-6, "ss_cold": 77.081e-6, "ff_hot": 83.243e-6}

# gm/Id of nfet_01v8 10/0.5 at 3 uA/um, tt (ss_cold gives 17.5)
GM_ID = 15.2
SETTLING = 1e-2
OUTPUT_PARASITIC = 150e-15


def ota():
    unit = unit_capacitance()
    ci = UNITS["ci"] * unit
    feedback = UNITS["ci"] / sum(UNITS.values())
    load = OUTPUT_PARASITIC + ci * (1 - feedback)
    tau = TRANSFER_TIME / math.log(1 / SETTLING)
    gm = load / (feedback * tau)
    return {"feedback": feedback, "load": load, "tau": tau, "gm": gm, "device_current": gm / GM_ID}


def switches():
    """(name, units, level, device, phase, R needed in kOhm, width in um) for one half."""
    tau = ota()["tau"]
    unit = unit_capacitance()
    # series resistance of both plates' switches, as a time constant
    sample_budget = SAMPLE_TIME / math.log(1e4)
    transfer_budget = 0.25 * tau
    rows = []
    plan = [
        ("Cf1 left, VREFN (P) or VREFP (N)", "cf1", ("tgate_lvt", 0.8), "sample"),
        ("Cf0 left, VCM or the other reference", "cf0", ("tgate_lvt", 0.9), "sample"),
        ("Ck left, opposite output", "ck", ("tgate_lvt", "swing"), "sample"),
        ("Cs left, AIN", "cs", ("tgate_lvt", "swing"), "sample"),
        ("Cf1 left, VCM", "cf1", ("tgate_lvt", 0.9), "transfer"),
        ("Cf0 left, VREFN (P) or VREFP (N)", "cf0", ("tgate_lvt", 0.8), "transfer"),
        ("Ck left, VCM", "ck", ("tgate_lvt", 0.9), "transfer"),
        ("Cs left, VCM", "cs", ("tgate_lvt", 0.9), "transfer"),
        ("Cf1 right, summing node or VSUM", "cf1", ("nfet_01v8", 0.5), "transfer"),
        ("Ck right, summing node or VSUM", "ck", ("nfet_01v8", 0.5), "transfer"),
    ]
    for name, group, (device, level), phase in plan:
        capacitance = UNITS[group] * unit
        allowance = sample_budget if phase == "sample" else transfer_budget
        share = 0.25 if device == "nfet_01v8" else 0.75
        resistance = share * allowance / capacitance / 1e3
        rows.append((name, UNITS[group], level, device, phase, resistance, RON[device, level] / resistance))

    # Ci's series switch sits in the loop in every phase
    ci = UNITS["ci"] * unit
    resistance = 0.1 * tau / ci / 1e3
    rows.append(("Ci series switch, at the output", UNITS["ci"], "swing", "tgate_lvt", "loop", resistance,
                 RON["tgate_lvt", "swing"] / resistance))
    return rows


def tgate_gate_area(width):
    # nfet 0.15 um and pfet 0.35 um long, both as wide as the switch
    return width * (0.15 + 0.35)


def ones_per_clock():
    """Largest share over the thetas of the clocks whose Cf0 sampled its b = 1 level.

    A conversion has 14 transfers, phiT at the b = 0 level and one for each of the 13 bits,
    and the inputs are spread evenly over the domain.
    """
    inputs = np.linspace(0.0, S, 3001)
    return max(Converter().convert(inputs, theta, LENGTH).mean() * LENGTH / (LENGTH + 1) for theta in THETAS)


def reference_pin_current(ones=None, vr=None):
    """Magnitude of VREFP's own mean current, equal to VREFN's by symmetry.

    In every clock Cf1 of N steps from VCM to VREFP on phiB or phiC (Vr/2) and Cf0 of N from
    its phiB level to VREFP on phiA (Vr/2 from VCM, Vr from VREFN when b = 1), and Cf0 of P
    steps from VREFN to VREFP on phiB when b = 1. Every step draws charge out of the pin, so
    nothing cancels: (9/2 + 6/2 + 9 b) units times Vr a clock.
    """
    ones = ones_per_clock() if ones is None else ones
    vr = DESIGN["vr"] if vr is None else vr
    unit = unit_capacitance()
    return CLOCK * unit * vr * (UNITS["cf1"] / 2 + UNITS["cf0"] / 2 + 1.5 * UNITS["cf0"] * ones)


def currents():
    design = ota()
    switch_rows = switches()
    # both halves, and the Cf0 and Cs left plates have a second level switch besides their VCM one
    gate_area = 2 * sum(tgate_gate_area(row[6]) if row[3] == "tgate_lvt" else row[6] * 0.15 for row in switch_rows)
    gate_area *= 1.3
    clocks = CLOCK * VDD * (gate_area * OXIDE + 0.3e-12)

    rows = [
        ("OTA, telescopic, tail of both input devices", 2 * design["device_current"]),
        ("OTA bias mirror and its IBIAS pin", 10e-6),
        ("comparator, preamplifier with offset storage and latch", 12e-6),
        ("clock drivers and logic, gates of every switch and 0.3 pF of wiring", clocks),
        ("VREFP pin, Cf1 and Cf0 charge", reference_pin_current()),
        ("VREFN pin, the same charge sunk", reference_pin_current()),
        ("VCM and threshold pins", 2e-6),
    ]
    return rows, gate_area


def leakage():
    switch_rows = switches()
    lvt_width = 2 * 1.3 * sum(row[6] for row in switch_rows if row[3] == "tgate_lvt")
    nfet_width = 2 * 1.3 * sum(row[6] for row in switch_rows if row[3] == "nfet_01v8")
    return [
        ("lvt nfets of the tgates", lvt_width, LEAK["nfet_01v8_lvt"]),
        ("plain nfet switches at the summing nodes", nfet_width, LEAK["nfet_01v8"]),
        ("logic nfets, 200 um", 200, LEAK["nfet_01v8"]),
        ("logic pfets at L = 0.25 um, 200 um", 200, LEAK["pfet_01v8 L 0.25"]),
        ("OTA tail and input devices, 60 um of nfet", 60, LEAK["nfet_01v8"]),
        ("lvt pfets of the tgates, both terminals parked at one level", lvt_width, 0.0),
        ("the same lvt pfets if 1 % of their width had VDD across", 0.01 * lvt_width, LEAK["pfet_01v8_lvt L 0.35"]),
    ]


def targets():
    """Row limits that follow from the design point.

    map_beta's low end is the least gain with 1 % of settling, which scales B and both terms by
    0.99, and its high end the top of the gain window. The terms may stray from there by their
    own 3 sigma under mismatch.
    """
    from studies.budget.design import budget_converter, gain_high, mismatch_spread
    slow = budget_converter()
    fast = budget_converter(open_loop_gain=gain_high())
    low_spread, high_spread = mismatch_spread(lambda converter: converter.reference_terms)
    top, bottom = edge_margin_spread()
    total = sum(UNITS[name] for name in ("ck", "cf0", "cf1", "cs")) / UNITS["ci"]
    return [
        ("map_beta, B from", 0.99 * slow.radix, ""),
        ("map_beta, B up to", fast.radix, ""),
        ("map_beta, term_high from", 0.99 * slow.reference_terms[1] - high_spread, "units"),
        ("map_beta, term_high up to", fast.reference_terms[1] + high_spread, "units"),
        ("map_beta, term_low from", fast.reference_terms[0] - low_spread, "units"),
        ("map_beta, term_low up to", 0.99 * slow.reference_terms[0] + low_spread, "units"),
        ("3 sigma of term_high and term_low by the unit mismatch", high_spread, f"units, {low_spread:.5f}"),
        ("map_edges, two-cycle outside the image of x = 3 by", top, "units"),
        ("map_edges, two-cycle outside the image of x = 0 by", bottom, "units"),
        ("ota_offset, x(0) = (1 + ctot) Vos / Vr", (1 + total) * DESIGN["ota_offset"] / DESIGN["vr"], "units"),
        ("comparator_offset in domain units", DESIGN["comparator_offset"] / DESIGN["vr"], "units"),
    ]


def main():
    # --side N sizes the columns for N um units, --vr V for V volts a domain unit
    if "--side" in sys.argv:
        DESIGN["unit_side"] = float(sys.argv[sys.argv.index("--side") + 1])
    if "--vr" in sys.argv:
        DESIGN["vr"] = float(sys.argv[sys.argv.index("--vr") + 1])
    design = ota()
    print(f"OTA: f = {design['feedback']:.4f}, load {design['load'] * 1e15:.0f} fF a side, tau {design['tau'] * 1e9:.2f} ns"
          f" for {SETTLING:.0e} in {TRANSFER_TIME * 1e9:.0f} ns, gm {design['gm'] * 1e3:.3f} mS,"
          f" {design['device_current'] * 1e6:.1f} uA a device at gm/Id {GM_ID}")
    print()
    print(f"{'switch, one half':<36} {'units':>5} {'level':>6} {'device':>10} {'phase':>9} {'R kOhm':>7} {'W um':>6}")
    for name, units, level, device, phase, resistance, width in switches():
        print(f"{name:<36} {units:5d} {str(level):>6} {device:>10} {phase:>9} {resistance:7.2f} {width:6.1f}")
    print()
    rows, gate_area = currents()
    total = 0.0
    for name, amps in rows:
        total += amps
        print(f"{name:<70} {amps * 1e6:7.1f} uA")
    print(f"{'total by the allowances, against the 150 uA row':<70} {total * 1e6:7.1f} uA")
    allowance = rows[0][1] + rows[1][1]
    print(f"(switch gate area {gate_area:.1f} um2, b = 1 in {ones_per_clock():.3f} of the clocks at the worst theta,"
          f" {reference_pin_current(0.5) * 1e6:.2f} uA a reference pin at one half)")
    for corner, measured in OTA_MEASURED.items():
        print(f"{'with the OTA as measured at ' + corner:<70} {(total - allowance + measured) * 1e6:7.1f} uA"
              f" (OTA {measured * 1e6:.1f} uA against {allowance * 1e6:.1f})")
    print()
    total = 0.0
    for name, width, per_um in leakage():
        if "1 %" in name:
            print(f"{name:<70} {width * per_um * 1e9:7.1f} nA, not counted")
            continue
        total += width * per_um
        print(f"{name:<70} {width * per_um * 1e9:7.2f} nA ({width:.0f} um)")
    print(f"{'total at ff_hot against the 1 uA row':<70} {total * 1e9:7.1f} nA")
    print()
    for name, value, unit in targets():
        print(f"{name:<70} {value:9.5f} {unit}")


if __name__ == "__main__":
    main()
