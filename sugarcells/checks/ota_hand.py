"""Check the OTA's bench figures against the error budget and two hand calculations.

It reads what ota_dc printed at every corner and ota_settling at tt, and the extracted array, and
fails when the greatest gain exceeds GAIN_MAX_DB at a corner, when the gain at tt is off the
cascode formula on the printed operating point by more than GAIN_FACTOR, or when the settling's
time constant at tt is off the single-pole estimate C_L / (f gm_in) (doc/ota.md, "make check-ota").
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from sugarcells.checks.hand_capacitance import NUMBER, FigureError, read_named, read_text, unit_ff, verdict
from sugarcells.integrator import PERIOD, SPLIT
from sugarcells.params import END_STRIP, INNER_STRIP, ParameterError, load_mim_array, load_ota

USAGE = "python -m sugarcells.checks.ota_hand SPECDIR OTA_TOML ARRAY_TOML ARRAY_NETLIST"
CORNERS = ("tt", "ss_cold", "ff_hot")
DC_LOG = "ota_dc/{corner}/command.log"
SETTLING_LOG = "ota_settling/{corner}/command.log"

# doc/studies/error_budget.md: "greatest OTA gain, <= 76.7 dB at every corner"
GAIN_MAX_DB = 76.7
# hand gain against the bench, measured over hand (2.9 dB either way)
GAIN_FACTOR = 1.4
# measured tau over the estimate, within 1 / TAU_FACTOR to TAU_FACTOR. With the summing node's
# stray of build/signoff/negbeta_adc/netlists/cap_array.spice in f (760.32 fF of half P, 753.77 fF
# of half N) the ratio is 1.202 for the design of cells/ota.toml (settling_error 6.9722e-03 at tt,
# make check-ota on the working tree with the centred mapping after 239408c) and 1.191 for the fixed
# design of tests/cases/ota_hand_params.toml with the logs that tests/test_ota_hand.py holds
# (settling_error 9.9682e-03) and the same extracted array. Without the stray the two were 1.458
# and 1.444, so the stray was the one large part left out. What the estimate still gets wrong is
# smaller and goes both ways: it leaves out the outputs' stray and the wiring (an estimate too
# fast, a ratio above 1) and takes the junctions at zero bias (too slow, a ratio below 1). Both
# ratios lie inside 0.8 to 1.25, so the limits are symmetric, the same factor as the hand gain's
# (GAIN_FACTOR): 0.714 to 1.4. The two runs fail when their tau grows by 16 to 18 % or shrinks by
# 40 to 41 %.
TAU_FACTOR = 1.4

# phiA of the benches' clock split, and COMPARATOR_F = 30 fF of comparator input on each output
# (benches/ota_integrator.py)
PHI_A_NS = (SPLIT.phia[1] - SPLIT.phia[0]) * PERIOD * 1e9
COMPARATOR_FF = 30.0
# benches/ota_integrator.py: Ci's series switch, xsn nfet_01v8_lvt w=SERIES_W l=0.15 and
# xsp pfet_01v8_lvt w=SERIES_W l=0.35, nf=1, with SERIES_W = 12.8 (um).
SERIES_W_UM = 12.8
SERIES_L_N_UM = 0.15
SERIES_L_P_UM = 0.35

# The groups whose top plates meet the summing node in phiA (benches/ota_integrator.py),
# Ci first, counted in the parameter file's half P.
SUMMING_GROUPS = ("ci", "ck", "cf0", "cf1", "cs")
# benches/ota_integrator.py: ARRAY, the subcircuit of the extracted array netlist.
ARRAY_SUBCKT = "cap_array"

# Gate oxide capacitance 3.9 e0 / toxe, with toxe of the kit's model cards: toxe = 4.148E-9 in
# every bin of nfet_01v8 and nfet_01v8_lvt, and 4.23E-9 in every bin of pfet_01v8_lvt, in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice. sugarcells.tech.sky130 holds
# no Cox. 2/3 Cox W L is the textbook gate capacitance in saturation, without overlap: an estimate.
EPSILON_0_FF_PER_UM = 8.854e-3
TOXE_UM = 4.148e-3
TOXE_P_UM = 4.23e-3
COX_FF_PER_UM2 = 3.9 * EPSILON_0_FF_PER_UM / TOXE_UM
COX_P_FF_PER_UM2 = 3.9 * EPSILON_0_FF_PER_UM / TOXE_P_UM


@dataclass(frozen=True)
class Junction:
    """Zero-bias junction and overlap figures of one device, fF/um2 (cjs) and fF/um (the rest)."""
    cjs: float
    cjsws: float
    cjswgs: float
    cgdo: float


# The kit's tt figures, read from $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
# (the model cards of sky130_fd_pr__nfet_01v8, _nfet_01v8_lvt, _pfet_01v8, _pfet_01v8_lvt; every
# bin of a device holds the same cjs, cjsws, cjswgs and cgdo, and cgso = cgdo, so no bin had to be
# picked; no cjd, cjswd or cjswgd is given, so BSIM4 takes the source values for the drain), with
# continuous/parameters_fet_tt.spice (sw_nsd_pw_cj = 0.00135, sw_psd_nw_cj = 0.0007408) and
# continuous/models_global.spice (sw_func_nsd_pw_cj = sw_nsd_pw_cj / 1.35E-03 = 1,
# sw_func_psd_nw_cj = sw_psd_nw_cj / 7.3802e-4, sw_func_tox_lv_ratio = 1 at tt).
# F/m2 x 1e3 is fF/um2 and F/m x 1e9 is fF/um.
PSD_NW_CJ_FACTOR = 0.0007408 / 7.3802e-4
KIT_TT = {
    # cjs = {sw_nsd_pw_cj}, cjsws = {3.67354204E-11*...}, cjswgs = {2.38232788E-10*...}, cgdo = {2.449068E-10/...}
    "nfet_01v8": Junction(cjs=1.35, cjsws=0.0367354204, cjswgs=0.238232788, cgdo=0.2449068),
    # cjs = {1.210E-03*...}, cjsws = {3.230311424E-11*...}, cjswgs = {1.795291232E-10*...}, cgdo = {2.392894381E-10/...}
    "nfet_01v8_lvt": Junction(cjs=1.210, cjsws=0.03230311424, cjswgs=0.1795291232, cgdo=0.2392894381),
    # cjs = {sw_psd_nw_cj}, cjsws = {9.888891999999999E-11*...}, cjswgs = {2.39155046E-10*...}, cgdo = {5.248925E-11/...}
    "pfet_01v8": Junction(cjs=0.7408, cjsws=0.09888892 * PSD_NW_CJ_FACTOR,
                          cjswgs=0.239155046 * PSD_NW_CJ_FACTOR, cgdo=0.05248925),
    # cjs = {7.682E-04*...}, cjsws = {9.160236799999998E-11*...}, cjswgs = {2.39155046E-10*...}, cgdo = {2E-11/...}
    "pfet_01v8_lvt": Junction(cjs=0.7682 * PSD_NW_CJ_FACTOR, cjsws=0.091602368 * PSD_NW_CJ_FACTOR,
                              cjswgs=0.239155046 * PSD_NW_CJ_FACTOR, cgdo=0.02),
}

# The OTA's devices with a terminal on each output, and which terminal, from sugarcells/netlist/ota.py:
# cascode_n and cascode_p drain on OUTN/OUTP, pd_n parks the output by its drain, the storage switch
# (drain on the gate) and the output-side cmfb_n and cmfb_p switches (drain on CRL*) by their source.
OUTPUT_DEVICES = (("cascode_n", "drain"), ("cascode_p", "drain"), ("pd_n", "drain"),
                  ("storage", "source"), ("cmfb_n", "source"), ("cmfb_p", "source"))

# doc/studies/error_budget.md, "Current and leakage": the OTA with its bias mirror and the
# IBIAS pin (49.5 + 10.0 uA), and the OTA tail and input devices in power-down at ff_hot.
BUDGET_CURRENT_UA = 59.5
BUDGET_POWERDOWN_UA = 5.5e-3

OP_NAMES = [f"op_{device}_{figure}" for device, figures in (
    ("input", ("gm", "gds")),
    ("cascode_n", ("gm", "gmbs", "gds")),
    ("cascode_p", ("gm", "gmbs", "gds")),
    ("load", ("gds",))) for figure in figures]
ZERO_POINT = "gain at Vod +0.00 V:"

# A figure exactly on a limit can come out a few ulp past it, so the limits are widened by this much.
TOLERANCE = 1e-9


def read_zero_point_gain(path):
    """The gain in dB of the line "gain at Vod +0.00 V: NUMBER dB" of an ota_dc log."""
    path = Path(path)
    found = None
    for number, line in enumerate(read_text(path, FigureError).splitlines(), start=1):
        line = line.strip()
        if not line.startswith(ZERO_POINT):
            continue
        raw = line[len(ZERO_POINT):].strip()
        where = f"{path}:{number}: {ZERO_POINT[:-1]}"
        figure = raw[:-2].strip() if raw.endswith("dB") else ""
        if not NUMBER.fullmatch(figure):
            raise FigureError(f"{where}: cannot parse {raw!r} as a number of dB")
        value = float(figure)
        if not math.isfinite(value):
            raise FigureError(f"{where}: value {figure} is not finite")
        if found is not None and found != value:
            raise FigureError(f"{where}: printed twice with different values, {found:g} and {value:g}")
        found = value
    if found is None:
        raise FigureError(f'{path}: no line "{ZERO_POINT} NUMBER dB"')
    return found


def read_logs(folder):
    """Every figure the check takes: {corner: {name: value}} of ota_dc, and the settling error at tt."""
    folder = Path(folder)
    dc = {}
    for corner in CORNERS:
        log = folder / DC_LOG.format(corner=corner)
        dc[corner] = read_named(log, ["gain_db_max"], zero_allowed=False)
        dc[corner].update(read_named(log, ["current_ua", "powerdown_current_ua"], zero_allowed=True))
    log = folder / DC_LOG.format(corner="tt")
    dc["tt"].update(read_named(log, OP_NAMES, zero_allowed=False))
    dc["tt"]["gain_zero_db"] = read_zero_point_gain(log)

    log = folder / SETTLING_LOG.format(corner="tt")
    settling = read_named(log, ["settling_error"], zero_allowed=False)["settling_error"]
    if settling >= 1:
        raise FigureError(f"{log}: settling_error: value {settling:g} is not below 1, so it gives no time constant")
    return dc, settling


def hand_gain(op):
    """(Rn, Rp, A) in ohms and V/V from the operating point at Vod = 0."""
    rn = (op["op_cascode_n_gm"] + op["op_cascode_n_gmbs"]) / (op["op_cascode_n_gds"] * op["op_input_gds"])
    rp = (op["op_cascode_p_gm"] + op["op_cascode_p_gmbs"]) / (op["op_cascode_p_gds"] * op["op_load_gds"])
    return rn, rp, op["op_input_gm"] * rn * rp / (rn + rp)


def summing_units(source, array):
    """Units of Ci and of every group on the summing node, in half P of a split array."""
    counts = []
    for group in SUMMING_GROUPS:
        name = f"{group}_{array.halves[0]}" if array.halves else group
        if name not in array.groups:
            raise ParameterError(source, f"groups.{group}", "missing, the check needs it")
        counts.append(array.groups[name])
    return counts[0], sum(counts)


def junctions(device):
    """Drain and source areas (um2) and perimeters (um) of one device's strips, sources at the even places.

    The rule of sugarcells.netlist.ota.junctions, written out again because that module imports hdl21,
    which lives in .venv-hdl21 and not in the .venv that runs the checks; tests/test_ota_hand.py runs
    both on the output devices and compares them.
    """
    strips = [END_STRIP] + [INNER_STRIP] * (device.fingers - 1) + [END_STRIP]
    found = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for index, length in enumerate(strips):
        area, perimeter = ("as", "ps") if index % 2 == 0 else ("ad", "pd")
        found[area] += length * device.w
        found[perimeter] += 2 * (length + device.w)
    return found


def output_device(device, terminal):
    """The zero-bias capacitance in fF of one device's drain or source strips, and its parts."""
    if device.device not in KIT_TT:
        raise FigureError(f"{device.role}: no junction figures of {device.device} in the check")
    kit = KIT_TT[device.device]
    strips = junctions(device)
    area, perimeter = (strips["ad"], strips["pd"]) if terminal == "drain" else (strips["as"], strips["ps"])
    edge = device.fingers * device.w
    parts = {"role": device.role, "device": device.device, "terminal": terminal, "fingers": device.fingers,
             "w": device.w, "area": area, "perimeter": perimeter, "edge": edge,
             "area_ff": area * kit.cjs, "sidewall_ff": (perimeter - edge) * kit.cjsws,
             "gate_edge_ff": edge * kit.cjswgs, "overlap_ff": edge * kit.cgdo}
    parts["total"] = parts["area_ff"] + parts["sidewall_ff"] + parts["gate_edge_ff"] + parts["overlap_ff"]
    return parts


def summing_nets(array):
    """{half: the top nets on that half's summing node in phiA}, in the netlist's upper case."""
    halves = array.halves or ("",)
    return {half: tuple("_".join(part for part in (group, half, "top") if part).upper() for group in SUMMING_GROUPS)
            for half in halves}


def spice_lines(text):
    """(line number, text) of a SPICE file with the continuation lines ("+ ...") joined to theirs."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((number, line))
    return found


def array_capacitors(path):
    """(port names, [(net, net, fF)]) of the capacitor lines of subcircuit ARRAY_SUBCKT, nets in upper case."""
    path = Path(path)
    lines = spice_lines(read_text(path, FigureError))
    ports = None
    capacitors = []
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == ARRAY_SUBCKT:
                ports = [word.upper() for word in words[2:]]
            continue
        if head == ".ends":
            break
        if not head.startswith("c"):
            continue
        where = f"{path}:{number}"
        if len(words) != 4:
            raise FigureError(f"{where}: cannot parse {line.strip()!r} as a capacitor NAME NET1 NET2 FARADS")
        raw = words[3]
        if not NUMBER.fullmatch(raw):
            raise FigureError(f"{where}: {words[0]}: cannot parse {raw!r} as a number of farads")
        value = float(raw)
        if not math.isfinite(value) or value <= 0:
            raise FigureError(f"{where}: {words[0]}: value {raw} is not a finite positive capacitance")
        capacitors.append((words[1].upper(), words[2].upper(), value * 1e15, where, words[0]))
    if ports is None:
        raise FigureError(f"{path}: no .subckt {ARRAY_SUBCKT}")
    if not capacitors:
        raise FigureError(f"{path}: no capacitor line (Cname NET1 NET2 FARADS) in {ARRAY_SUBCKT}, so no stray")
    return ports, capacitors


def summing_strays(path, nets):
    """{half: fF} of the capacitor lines of subcircuit ARRAY_SUBCKT with exactly one end among nets[half]."""
    names, lines = array_capacitors(path)
    ports = set(names)
    capacitors = [(one, two, value) for one, two, value, _, _ in lines]
    seen = {net for one, two, _ in capacitors for net in (one, two)}
    strays = {}
    for half, tops in nets.items():
        for net in tops:
            if net not in ports:
                raise FigureError(f"{path}: {net} is not a port of {ARRAY_SUBCKT}")
            if net not in seen:
                raise FigureError(f"{path}: {net} is on no capacitor line, so its stray is unknown")
        strays[half] = sum(value for one, two, value in capacitors if (one in tops) != (two in tops))
    return strays


def estimate(ota_source, array_source, netlist_source, gm):
    """The parts of the single-pole estimate, capacitances in fF and tau in ns, for gm in S."""
    ota = load_ota(ota_source)
    array = load_mim_array(array_source)
    ci_units, total_units = summing_units(array_source, array)
    parts = {"unit": unit_ff(array.unit_w, array.unit_l), "ci_units": ci_units, "total_units": total_units}
    parts["ci"] = ci_units * parts["unit"]
    parts["ctot"] = total_units * parts["unit"]
    parts["netlist"] = str(netlist_source)
    parts["strays"] = summing_strays(netlist_source, summing_nets(array))
    parts["stray"] = max(parts["strays"].values())
    for role in ("cos", "cc", "cr"):
        parts[role] = unit_ff(*ota.caps[role])
    device = ota.devices["input"]
    parts["input_w"], parts["input_l"] = device.w * device.fingers, device.l
    parts["cg"] = 2 / 3 * COX_FF_PER_UM2 * parts["input_w"] * parts["input_l"]
    parts["f"] = parts["ci"] / (parts["ctot"] + parts["stray"]) * parts["cos"] / (parts["cos"] + parts["cg"])
    parts["series_n"] = COX_FF_PER_UM2 * SERIES_W_UM * SERIES_L_N_UM
    parts["series_p"] = COX_P_FF_PER_UM2 * SERIES_W_UM * SERIES_L_P_UM
    parts["series"] = parts["series_n"] + parts["series_p"]
    outputs = []
    for role, terminal in OUTPUT_DEVICES:
        if role not in ota.devices:
            raise ParameterError(ota_source, role, "missing, the check needs it")
        outputs.append(output_device(ota.devices[role], terminal))
    parts["outputs"] = outputs
    parts["junctions"] = sum(device["total"] for device in outputs)
    parts["load"] = (parts["ci"] * (1 - parts["f"]) + parts["cc"] + parts["cr"] + COMPARATOR_FF
                     + parts["series"] + parts["junctions"])
    parts["tau_ns"] = parts["load"] * 1e-6 / (parts["f"] * gm)
    return parts


def within(ratio, factor):
    return 1 / factor - TOLERANCE <= ratio <= factor + TOLERANCE


def mark(passed):
    return "" if passed else "  out of limits"


def check_gain_max(dc):
    print(f"gain_db_max of ota_dc, limit {GAIN_MAX_DB} dB (error budget, greatest OTA gain)")
    passes = []
    for corner in CORNERS:
        value = dc[corner]["gain_db_max"]
        passes.append(value <= GAIN_MAX_DB + TOLERANCE)
        print(f"  {corner:<8} {value:8.3f} dB{mark(passes[-1])}")
    worst = max(CORNERS, key=lambda corner: dc[corner]["gain_db_max"])
    print(f"greatest gain_db_max: {dc[worst]['gain_db_max']:.3f} dB at {worst}")
    return all(passes)


def check_hand_gain(op):
    rn, rp, gain = hand_gain(op)
    measured = 10 ** (op["gain_zero_db"] / 20)
    ratio = measured / gain
    passed = within(ratio, GAIN_FACTOR)
    print("gain at tt from the operating point that ota_dc printed at Vod = 0, by the cascode formula")
    print(f"  Rn {rn / 1e6:.3f} MOhm, Rp {rp / 1e6:.3f} MOhm, gm_in {op['op_input_gm'] * 1e3:.4f} mS")
    print(f"  hand gain {20 * math.log10(gain):.2f} dB, bench {op['gain_zero_db']:.2f} dB,"
          f" ratio {ratio:.3f}, limits {1 / GAIN_FACTOR:.3f} to {GAIN_FACTOR}{mark(passed)}")
    return passed


def check_settling(settling, parts):
    measured = PHI_A_NS / math.log(1 / settling)
    ratio = measured / parts["tau_ns"]
    passed = within(ratio, TAU_FACTOR)
    print("single-pole settling at tt, tau = C_L / (f gm_in)")
    print(f"  unit {parts['unit']:.2f} fF, Ci {parts['ci']:.2f} fF ({parts['ci_units']} units),"
          f" Ctot {parts['ctot']:.2f} fF ({parts['total_units']} units)")
    strays = ", ".join(f"half {half.upper() or '-'} {value:.2f} fF" for half, value in parts["strays"].items())
    print(f"  summing-node stray of {parts['netlist']}: {strays}; the larger, {parts['stray']:.2f} fF, added to Ctot")
    print(f"  Cos {parts['cos']:.2f} fF, Cc {parts['cc']:.2f} fF, Cr {parts['cr']:.2f} fF,"
          f" comparator {COMPARATOR_FF:g} fF")
    print(f"  Cg {parts['cg']:.2f} fF, 2/3 Cox W L with Cox {COX_FF_PER_UM2:.3f} fF/um2,"
          f" W {parts['input_w']:g} um, L {parts['input_l']:g} um")
    print(f"  series switch {parts['series']:.2f} fF: Cox W L of nfet_01v8_lvt {SERIES_W_UM:g} x {SERIES_L_N_UM:g} um"
          f" {parts['series_n']:.2f} fF (Cox {COX_FF_PER_UM2:.3f} fF/um2), pfet_01v8_lvt"
          f" {SERIES_W_UM:g} x {SERIES_L_P_UM:g} um {parts['series_p']:.2f} fF (Cox {COX_P_FF_PER_UM2:.3f} fF/um2)")
    print(f"  OTA devices on each output {parts['junctions']:.2f} fF, at zero bias (an overestimate):"
          f" area x cjs + sidewall x cjsws + gate edge x cjswgs + overlap W x cgdo")
    for device in parts["outputs"]:
        print(f"    {device['role']:<9} {device['device']:<13} {device['fingers']} x {device['w']:g} um, {device['terminal']}"
              f" {device['area']:.4f} um2, {device['perimeter']:.4f} um: {device['area_ff']:.3f} + {device['sidewall_ff']:.3f}"
              f" + {device['gate_edge_ff']:.3f} + {device['overlap_ff']:.3f} = {device['total']:.3f} fF")
    print(f"  f {parts['f']:.5f}, C_L {parts['load']:.2f} fF")
    print(f"  estimate {parts['tau_ns']:.3f} ns, bench {measured:.3f} ns (settling_error {settling:.4e}"
          f" after {PHI_A_NS:g} ns), ratio {ratio:.3f}, limits {1 / TAU_FACTOR:.3f} to {TAU_FACTOR}{mark(passed)}")
    return passed


def print_currents(dc):
    print(f"currents of ota_dc (VDD and IBIAS pin) for information, never a failure: budget"
          f" {BUDGET_CURRENT_UA} uA active (OTA, bias mirror and IBIAS pin),"
          f" {BUDGET_POWERDOWN_UA * 1e3:g} nA in power-down (OTA tail and input devices)")
    for corner in CORNERS:
        active, down = dc[corner]["current_ua"], dc[corner]["powerdown_current_ua"]
        print(f"  {corner:<8} {active:8.3f} uA {side(active, BUDGET_CURRENT_UA)},"
              f" power-down {down * 1e3:8.2f} nA {side(down, BUDGET_POWERDOWN_UA)}")


def side(value, budget):
    return "over" if value > budget else "within"


def main(argv):
    if len(argv) != 5:
        print(f"usage: {USAGE}", file=sys.stderr)
        return 2
    folder, ota_source, array_source, netlist_source = argv[1:]
    try:
        dc, settling = read_logs(folder)
        parts = estimate(ota_source, array_source, netlist_source, dc["tt"]["op_input_gm"])
    except (ParameterError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    passes = [check_gain_max(dc), check_hand_gain(dc["tt"]), check_settling(settling, parts)]
    print_currents(dc)
    return verdict(passes)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
