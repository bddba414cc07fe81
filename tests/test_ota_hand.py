"""Hand check of the OTA's bench figures: the gain's upper bound, the hand gain and single-pole settling."""

import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sugarcells.checks import ota_hand
from sugarcells.params import load_ota

ROOT = Path(__file__).resolve().parents[1]
OTA = ROOT / "tests" / "cases" / "ota_hand_params.toml"
ARRAY = ROOT / "cells" / "cap_array.toml"

# What benches/ota_dc.py printed for the schematic of tests/cases/ota_hand_params.toml on the working tree
# with the centred mapping after 239408c, with the headers of that tree's signoff run: all of it at tt,
# and the lines before the operating point at ss_cold and ff_hot.
DC_TT = """\
gain at Vod -0.60 V: 67.43 dB
gain at Vod -0.30 V: 72.46 dB
gain at Vod -0.15 V: 73.13 dB
gain at Vod +0.00 V: 73.34 dB
gain at Vod +0.15 V: 73.17 dB
gain at Vod +0.30 V: 72.55 dB
gain at Vod +0.60 V: 67.69 dB
gain_db = 72.460
gain_db_max = 73.344
gain_spread = 2.304e-05
gain_db_beyond = 67.431
current_ua = 94.388
current_vdd_ua = 89.888
current_ibias_ua = 4.500
powerdown_current_ua = 0.00005
powerdown_vdd_ua = 0.00003
powerdown_ibias_ua = 0.00002
powerdown_vcm_ua = 0.00001
op_input_gm = 7.75509e-04
op_input_gds = 2.06988e-05
op_input_gmbs = 1.66114e-04
op_input_id = 3.82960e-05
op_cascode_n_gm = 6.72108e-04
op_cascode_n_gds = 5.75290e-06
op_cascode_n_gmbs = 1.26697e-04
op_cascode_n_id = 3.82960e-05
op_cascode_p_gm = 3.74266e-04
op_cascode_p_gds = 1.92793e-06
op_cascode_p_gmbs = 8.13601e-05
op_cascode_p_id = 3.82960e-05
op_load_gm = 3.84811e-04
op_load_gds = 4.25081e-06
op_load_gmbs = 9.76486e-05
op_load_id = 3.82960e-05
"""
DC_SS_COLD = """\
gain at Vod -0.60 V: 64.62 dB
gain at Vod -0.30 V: 73.49 dB
gain at Vod -0.15 V: 74.21 dB
gain at Vod +0.00 V: 74.41 dB
gain at Vod +0.15 V: 74.21 dB
gain at Vod +0.30 V: 73.49 dB
gain at Vod +0.60 V: 64.10 dB
gain_db = 73.486
gain_db_max = 74.407
gain_spread = 2.130e-05
gain_db_beyond = 64.100
current_ua = 89.074
current_vdd_ua = 84.574
current_ibias_ua = 4.500
powerdown_current_ua = 0.00002
powerdown_vdd_ua = 0.00001
powerdown_ibias_ua = 0.00000
powerdown_vcm_ua = 0.00001
"""
DC_FF_HOT = """\
gain at Vod -0.60 V: 62.18 dB
gain at Vod -0.30 V: 69.77 dB
gain at Vod -0.15 V: 70.70 dB
gain at Vod +0.00 V: 71.02 dB
gain at Vod +0.15 V: 70.85 dB
gain at Vod +0.30 V: 70.11 dB
gain at Vod +0.60 V: 63.62 dB
gain_db = 69.769
gain_db_max = 71.017
gain_spread = 4.346e-05
gain_db_beyond = 62.182
current_ua = 97.357
current_vdd_ua = 92.857
current_ibias_ua = 4.500
powerdown_current_ua = 0.01089
powerdown_vdd_ua = 0.00546
powerdown_ibias_ua = 0.00543
powerdown_vcm_ua = 0.00011
"""
DC = {"tt": DC_TT, "ss_cold": DC_SS_COLD, "ff_hot": DC_FF_HOT}

# What benches/ota_integrator.py settling printed at tt for the same schematic in the same run.
SETTLING_TT = """\
x = 0: u(0) -1.494821, u(1) 1.461302 at 10 MHz; u(0) -1.494821, u(1) 1.491066 slow
x = 1: u(0) -0.498451, u(1) -0.170349 at 10 MHz; u(0) -0.498451, u(1) -0.167298 slow
settling_error = 9.9682e-03
settling_error_signed = -9.9682e-03
settling_error_small = -9.2129e-03
settling_spread = 7.5537e-04
"""

# What benches/ota_integrator.py settling printed at tt for cells/ota.toml over the map's own transfers,
# with three of the fit's figures, and here with settling_error of SETTLING_TT for the fixed design.
SETTLING_TRANSFERS = """\
transfer: u0 -1.4941833 b 0 fast 1.4692828 slow 1.4901401
transfer: u0 -0.8966929 b 0 fast 0.4864110 slow 0.4958554
transfer: u0 -0.1993902 b 0 fast -0.6617350 slow -0.6649060
transfer: u0 -0.1993902 b 1 fast 1.3168053 slow 1.3269618
transfer: u0 0.1991363 b 0 fast -1.3181637 slow -1.3282819
transfer: u0 0.1991363 b 1 fast 0.6605342 slow 0.6636266
transfer: u0 0.8966199 b 1 fast -0.4881750 slow -0.4973079
transfer: u0 1.4944721 b 1 fast -1.4712622 slow -1.4907816
phiT: x 0 fast -1.4843513 slow -1.4941833
phiT: x 1.3 fast -0.1980056 slow -0.1993902
phiT: x 3 fast 1.4839699 slow 1.4944721
beta_fast = 1.6461e+00
residual_max = 5.5694e-04
settling_residual = 6.6080e-02
settling_error = 9.9682e-03
"""

PORTS = ("CI_P_TOP CI_P_BOT CI_N_TOP CI_N_BOT CK_P_TOP CK_P_BOT CK_N_TOP CK_N_BOT CF0_P_TOP CF0_P_BOT CF0_N_TOP"
         " CF0_N_BOT CF1_P_TOP CF1_P_BOT CF1_N_TOP CF1_N_BOT CS_P_TOP CS_P_BOT CS_N_TOP CS_N_BOT VSS")

# A small extracted array in the form of build/signoff/negbeta_adc/netlists/cap_array.spice (Magic's ports,
# MIM units and Cw lines in farads), written for these tests. The summing node of a half is the five top
# plates CI_, CK_, CF0_, CF1_ and CS_ of that half; a line counts when exactly one end is among them:
#   half P: Cw0 17.6 + Cw2 2 + Cw3 500 + Cw4 100 + Cw5 50.4 + Cw6 90 = 760.0 fF
#           (Cw1 has both ends in half P's node, Cw11 and Cw12 none)
#   half N: Cw2 2 + Cw7 400 + Cw8 100 + Cw9 50 + Cw10 100 = 652.0 fF
#           (Cw11 has both ends in half N's node, Cw0, Cw1, Cw3 to Cw6 and Cw12 none)
#   the larger, 760.0 fF, is added to Ctot; the MIM units (X lines) and the resistors are not read.
NETLIST = f"""\
* cap_array, a small extracted array written for tests/test_ota_hand.py
.subckt cap_array {PORTS}
X0 CI_P_TOP CI_P_BOT sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X1 CI_N_TOP CI_N_BOT sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8
Cw0 CI_P_BOT CI_P_TOP 1.76e-14
Cw1 CI_P_TOP CK_P_TOP 2e-15
Cw2 CF0_N_TOP CF0_P_TOP 2e-15
Cw3 CK_P_TOP VSS 5e-13
Cw4 CF0_P_TOP VSS 1e-13
Cw5 CF1_P_TOP CF1_P_BOT 5.04e-14
Cw6 CS_P_TOP untied_substrate 9e-14
Cw7 CI_N_TOP VSS 4e-13
Cw8 CK_N_TOP VSS 1e-13
Cw9 CF1_N_TOP CF1_N_BOT 5e-14
Cw10 CS_N_TOP untied_substrate 1e-13
Cw11 CF1_N_TOP CK_N_TOP 3e-15
Cw12 CF0_N_BOT VSS 1e-13
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_array
"""
STRAY_P_FF = 760.0
STRAY_N_FF = 652.0


def extracted(stray_p_ff):
    """An extracted array whose half P has stray_p_ff on its summing node (1 fF of it on each of CK_P_TOP to
    CS_P_TOP and the rest on CI_P_TOP) and half N 5 fF."""
    tops = [f"{group}_{half}_TOP" for half in ("P", "N") for group in ("CI", "CK", "CF0", "CF1", "CS")]
    values = [(stray_p_ff - 4) * 1e-15] + [1e-15] * 9
    lines = [f"Cw{index} {net} VSS {value:.6e}" for index, (net, value) in enumerate(zip(tops, values))]
    return "\n".join([".subckt cap_array " + PORTS, "X0 CI_P_TOP CI_P_BOT sky130_fd_pr__cap_mim_m3_1 l=8 w=8",
                      *lines, ".ends cap_array"]) + "\n"


# The hand gain of DC_TT's operating point:
#   Rn = (0.672108 + 0.126697) mS / (5.75290 uS * 20.6988 uS) = 7.98805e-4 / 1.19078e-10 = 6.7082 MOhm
#   Rp = (0.374266 + 0.0813601) mS / (1.92793 uS * 4.25081 uS) = 4.55626e-4 / 8.19526e-12 = 55.596 MOhm
#   A = 0.775509 mS * 6.7082 * 55.596 / (6.7082 + 55.596) MOhm = 0.775509 mS * 5.98598 MOhm = 4642.2, 73.334 dB
HAND_GAIN_DB = 73.334

# The single-pole estimate at tt, from cells/cap_array.toml, tests/cases/ota_hand_params.toml and DC_TT:
#   unit = 2.0 fF/um2 * (8 + 0.15) * (8 + 0.15) um2 = 132.845 fF
#   Ci = 3 units = 398.535 fF, Ctot = 29 units = 3852.505 fF
#   the summing node's stray of NETLIST, 760.0 fF (half P; half N 652.0 fF), so Ctot + stray = 4612.505 fF
#   Cos = 2.0 * 30.15 * 30.15 = 1818.045 fF, Cc = Cr = 2.0 * 3.15 * 3.15 = 19.845 fF
#   Cox = 3.9 * 8.854e-3 fF/um / 4.148e-3 um = 8.3246 fF/um2
#   Cg = 2/3 * 8.3246 fF/um2 * (16 * 2.0 um) * 0.25 um = 44.398 fF
#   f = 398.535 / 4612.505 * 1818.045 / (1818.045 + 44.398) = 0.0864032 * 0.976161 = 0.0843434
#   Ci's series switch, with SERIES_W = 12.8 um of benches/ota_integrator.py and toxe 4.148 nm (nfet_01v8_lvt)
#   and 4.23 nm (pfet_01v8_lvt) of the kit's models_fet.spice:
#     Cox_p = 3.9 * 8.854e-3 fF/um / 4.23e-3 um = 8.1633 fF/um2
#     nfet 8.3246 * 12.8 * 0.15 = 15.983 fF, pfet 8.1633 * 12.8 * 0.35 = 36.571 fF, together 52.555 fF
#   The OTA's devices on one output, at zero bias, with END_STRIP 0.285 um and INNER_STRIP 0.28 um of
#   sugarcells/params.py and the kit's tt figures (fF/um2 for cjs, fF/um for the rest):
#     nfet_01v8     cjs 1.35,   cjsws 0.036735, cjswgs 0.238233, cgdo 0.244907
#     nfet_01v8_lvt cjs 1.21,   cjsws 0.032303, cjswgs 0.179529, cgdo 0.239289
#     pfet_01v8     cjs 0.7408, cjsws 0.099261, cjswgs 0.240056, cgdo 0.052489
#     pfet_01v8_lvt cjs 0.77109, cjsws 0.091947, cjswgs 0.240056, cgdo 0.02
#     (the pfet figures carry sw_func_psd_nw_cj = 0.0007408 / 7.3802e-4 = 1.003767)
#   each as area * cjs + (perimeter - gate edge) * cjsws + gate edge * cjswgs + gate edge * cgdo:
#     cascode_n 24 x 2 um, 12 inner drain strips: area 12 * 0.28 * 2 = 6.72 um2, perimeter 12 * 2 * 2.28 = 54.72 um,
#       gate edge 48 um: 9.072 + 6.72 * 0.036735 + 48 * 0.238233 + 48 * 0.244907 = 9.072 + 0.247 + 11.435 + 11.756 = 32.510
#     cascode_p 16 x 2 um, 8 inner drain strips: area 4.48 um2, perimeter 36.48 um, gate edge 32 um:
#       3.319 + 0.445 + 7.682 + 1.680 = 13.125
#     pd_n 1 x 0.42 um, drain 0.285 * 0.42 = 0.1197 um2, 2 * (0.285 + 0.42) = 1.41 um, edge 0.42 um:
#       0.162 + 0.036 + 0.100 + 0.103 = 0.401
#     storage 1 x 2 um (nfet_01v8_lvt), source 0.57 um2, 4.57 um, edge 2 um: 0.690 + 0.083 + 0.359 + 0.479 = 1.610
#     cmfb_n 1 x 1 um (nfet_01v8_lvt), source 0.285 um2, 2.57 um, edge 1 um: 0.345 + 0.051 + 0.180 + 0.239 = 0.814
#     cmfb_p 1 x 1 um (pfet_01v8_lvt), source 0.285 um2, 2.57 um, edge 1 um: 0.220 + 0.144 + 0.240 + 0.020 = 0.624
#     together 32.510 + 13.125 + 0.401 + 1.610 + 0.814 + 0.624 = 49.084 fF
#   C_L = 398.535 * (1 - 0.0843434) + 19.845 + 19.845 + 30 + 52.555 + 49.084 = 364.921 + 69.690 + 101.639 = 536.250 fF
#   tau = 536.250 fF / (0.0843434 * 0.775509 mS) = 536.250 fF / 65.4091 uS = 8.1984 ns
# SETTLING_TT gives 45 ns / ln(1 / 9.9682e-03) = 45 / 4.60836 = 9.7649 ns, 1.191 times the estimate.
TAU_ESTIMATE_NS = 8.1984

# The stray on which the ratio of SETTLING_TT's tau to the estimate is r. With R = C_L - Ci (1 - f)
# = 19.845 + 19.845 + 30 + 52.555 + 49.084 = 171.329 fF, the estimate C_L / (f gm) = 9.7649 ns / r gives
# f = (Ci + R) / (gm 9.7649 ns / r + Ci), and Ctot + stray = Ci 0.976161 / f:
#   r = 1.4 * 1.01 = 1.414:  gm tau 5355.55 fF, f = 569.864 / 5754.08 = 0.099036, stray 75.7 fF
#   r = 1.4 * 0.99 = 1.386:  gm tau 5463.74 fF, f = 0.097209, stray 149.6 fF
#   r = 1.01 / 1.4 = 0.7214: gm tau 10496.88 fF, f = 0.052303, stray 3585.6 fF
#   r = 0.99 / 1.4 = 0.7071: gm tau 10708.93 fF, f = 0.051305, stray 3730.3 fF
# (at exactly 1.4 and 1 / 1.4 the strays are 112.3 and 3657.2 fF).


# The logs here were printed by benches with phiA 45 ns long, before phiA took two thirds of the
# clock, so the check reads them with that length. test_constants_match_the_bench_and_budget sees
# the module's own.
@pytest.fixture(autouse=True)
def phi_a_of_the_logs(request, monkeypatch):
    if request.node.name != "test_constants_match_the_bench_and_budget":
        monkeypatch.setattr(ota_hand, "PHI_A_NS", 45.0)


def replaced(text, name, value):
    """text with the line "NAME = ..." (or "gain at Vod +0.00 V: ...") set to value, or dropped where value is None."""
    lines = []
    for line in text.splitlines():
        if line.startswith(f"{name} =") or line.startswith(f"{name}:"):
            if value is None:
                continue
            line = f"{name}: {value}" if name.startswith("gain at") else f"{name} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_spec(tmp_path, dc=None, settling=SETTLING_TT, netlist=NETLIST):
    """A spec folder with ota_dc at every corner and ota_settling at tt, dc[corner] replacing a corner's log,
    and beside it netlists/cap_array.spice holding netlist."""
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "cap_array.spice").write_text(netlist)
    texts = dict(DC, **(dc or {}))
    for corner, text in texts.items():
        folder = tmp_path / "ota_dc" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    folder = tmp_path / "ota_settling" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(settling)
    return tmp_path


def settling_at(ratio, phi_a_ns=None):
    """SETTLING_TT with the settling error that gives ratio times the estimated tau after phiA (45 ns unless given)."""
    phi_a_ns = ota_hand.PHI_A_NS if phi_a_ns is None else phi_a_ns
    return replaced(SETTLING_TT, "settling_error", f"{math.exp(-phi_a_ns / (ratio * TAU_ESTIMATE_NS)):.6e}")


def gain_at(ratio):
    """DC_TT with the gain at Vod = 0 at ratio times the hand gain."""
    return replaced(DC_TT, "gain at Vod +0.00 V", f"{HAND_GAIN_DB + 20 * math.log10(ratio):.2f} dB")


def run(folder):
    return ota_hand.main(["ota_hand", str(folder), str(OTA), str(ARRAY), str(netlist_of(folder))])


def netlist_of(folder):
    return folder / "netlists" / "cap_array.spice"


def line(output, start):
    return next(text for text in output.splitlines() if text.strip().startswith(start))


def test_hand_estimate_agrees(tmp_path):
    parts = ota_hand.estimate(OTA, ARRAY, netlist_of(write_spec(tmp_path)), 7.75509e-4)
    assert parts["unit"] == pytest.approx(132.845, rel=1e-6)
    assert (parts["ci_units"], parts["total_units"]) == (3, 29)
    assert parts["strays"] == pytest.approx({"p": STRAY_P_FF, "n": STRAY_N_FF}, rel=1e-12)
    assert parts["stray"] == pytest.approx(STRAY_P_FF, rel=1e-12)
    assert parts["cos"] == pytest.approx(1818.045, rel=1e-6)
    assert parts["cc"] == parts["cr"] == pytest.approx(19.845, rel=1e-6)
    assert parts["cg"] == pytest.approx(44.398, rel=1e-4)
    assert parts["f"] == pytest.approx(0.0843434, rel=1e-5)
    assert parts["series_n"] == pytest.approx(15.983, rel=1e-4)
    assert parts["series_p"] == pytest.approx(36.571, rel=1e-4)
    totals = {device["role"]: device["total"] for device in parts["outputs"]}
    assert totals == pytest.approx({"cascode_n": 32.510, "cascode_p": 13.125, "pd_n": 0.401, "storage": 1.610,
                                    "cmfb_n": 0.814, "cmfb_p": 0.624}, abs=1e-3)
    assert parts["junctions"] == pytest.approx(49.084, rel=1e-4)
    assert parts["load"] == pytest.approx(536.250, rel=1e-5)
    assert parts["tau_ns"] == pytest.approx(TAU_ESTIMATE_NS, rel=1e-4)


# the check's copy of the strip rule against sugarcells.netlist.ota.junctions, which needs .venv-hdl21
def test_junctions_match_the_netlist():
    python = ROOT / ".venv-hdl21" / "bin" / "python"
    assert python.exists(), f"{python} is missing, run make venv"
    devices = load_ota(OTA).devices
    roles = [role for role, _ in ota_hand.OUTPUT_DEVICES]
    script = ("import json, sys\n"
              "from sugarcells.netlist.ota import junctions\n"
              "from sugarcells.params import load_ota\n"
              "devices = load_ota(sys.argv[1]).devices\n"
              "print(json.dumps({role: junctions(devices[role]) for role in sys.argv[2:]}))\n")
    result = subprocess.run([str(python), "-c", script, str(OTA), *roles],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    netlist = json.loads(result.stdout)
    for role in roles:
        assert ota_hand.junctions(devices[role]) == pytest.approx(netlist[role], rel=1e-12)


# the junction, overlap and oxide figures against the kit's model cards: every bin of each device
def test_kit_figures_match_the_models():
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
    models = (combined / "models_fet.spice").read_text().splitlines()
    tt = (combined / "parameters_fet_tt.spice").read_text()
    assert ".param sw_nsd_pw_cj = {0.00135+" in tt
    assert ".param sw_psd_nw_cj = {0.0007408+" in tt
    starts = [index for index, text in enumerate(models) if text.startswith(".subckt")] + [len(models)]
    found = {}
    for begin, end in zip(starts, starts[1:]):
        name = models[begin].split()[1].removeprefix("sky130_fd_pr__")
        if name not in ota_hand.KIT_TT:
            continue
        values = {}
        for text in models[begin:end]:
            for key, value in re.findall(r"\b(cjs|cjsws|cjswgs|cgdo|cgso|toxe|permod) = (\S+)", text):
                values.setdefault(key, set()).add(value)
        found[name] = values
    assert set(found) == set(ota_hand.KIT_TT)

    def single(name, key):
        assert len(found[name][key]) == 1, (name, key, found[name][key])
        return next(iter(found[name][key]))

    def number(name, key, scale):
        """The tt value of a model parameter times scale, with the kit's cj switches at tt."""
        text = single(name, key).strip("{}")
        head = re.split(r"[*/]", text)[0]
        value = {"sw_nsd_pw_cj": 0.00135, "sw_psd_nw_cj": 0.0007408}.get(head) or float(head)
        return value * scale * (ota_hand.PSD_NW_CJ_FACTOR if "*sw_func_psd_nw_cj" in text else 1.0)

    # F/m2 x 1e3 is fF/um2, F/m x 1e9 is fF/um
    for name, kit in ota_hand.KIT_TT.items():
        assert single(name, "permod") == "1"
        assert single(name, "cgso") == single(name, "cgdo")
        assert number(name, "cjs", 1e3) == pytest.approx(kit.cjs, rel=1e-9)
        assert number(name, "cjsws", 1e9) == pytest.approx(kit.cjsws, rel=1e-9)
        assert number(name, "cjswgs", 1e9) == pytest.approx(kit.cjswgs, rel=1e-9)
        assert number(name, "cgdo", 1e9) == pytest.approx(kit.cgdo, rel=1e-9)
    assert float(single("nfet_01v8", "toxe")) * 1e6 == pytest.approx(ota_hand.TOXE_UM)
    assert float(single("nfet_01v8_lvt", "toxe")) * 1e6 == pytest.approx(ota_hand.TOXE_UM)
    assert float(single("pfet_01v8_lvt", "toxe")) * 1e6 == pytest.approx(ota_hand.TOXE_P_UM)


def test_hand_gain_agrees():
    values = {name: float(text.split("=")[1]) for text in DC_TT.splitlines() if text.startswith("op_")
              for name in [text.split("=")[0].strip()]}
    rn, rp, gain = ota_hand.hand_gain(values)
    assert rn == pytest.approx(6.7082e6, rel=1e-4)
    assert rp == pytest.approx(55.596e6, rel=1e-4)
    assert 20 * math.log10(gain) == pytest.approx(HAND_GAIN_DB, abs=1e-3)


# the figures the module takes from the benches and the budget
def test_constants_match_the_bench_and_budget():
    spec = importlib.util.spec_from_file_location("ota_integrator", ROOT / "benches" / "ota_integrator.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert (bench.PHI_A[1] - bench.PHI_A[0]) * bench.PERIOD * 1e9 == pytest.approx(ota_hand.PHI_A_NS)
    assert ota_hand.PHI_A_NS == pytest.approx(65.0)
    assert bench.COMPARATOR_F == ota_hand.COMPARATOR_FF
    assert bench.SERIES_W == ota_hand.SERIES_W_UM
    text = (ROOT / "benches" / "ota_integrator.py").read_text()
    assert f"sky130_fd_pr__nfet_01v8_lvt w={{SERIES_W}} l={ota_hand.SERIES_L_N_UM} nf=1" in text
    assert f"sky130_fd_pr__pfet_01v8_lvt w={{SERIES_W}} l={ota_hand.SERIES_L_P_UM} nf=1" in text
    budget = (ROOT / "doc" / "studies" / "error_budget.md").read_text()
    assert f"| greatest OTA gain | ≤ {ota_hand.GAIN_MAX_DB} dB at every corner |" in budget


# the logs as the benches printed them: the gain passes, settling is 1.191 times the estimate and passes
def test_logs_as_printed(capsys, tmp_path):
    assert run(write_spec(tmp_path)) == 0
    output = capsys.readouterr().out
    assert line(output, "greatest gain_db_max:") == "greatest gain_db_max: 74.407 dB at ss_cold"
    assert "ratio 1.001, limits 0.714 to 1.4" in line(output, "hand gain ")
    assert line(output, "summing-node stray ").endswith(
        "half P 760.00 fF, half N 652.00 fF; the larger, 760.00 fF, added to Ctot")
    assert "ratio 1.191, limits 0.714 to 1.4" in line(output, "estimate ")
    assert not line(output, "estimate ").endswith("out of limits")
    assert output.rstrip().endswith("pass")


# the settling log in the form of the map's transfers gives the same settling_error and ratio
def test_transfer_log_as_printed(capsys, tmp_path):
    assert run(write_spec(tmp_path, settling=SETTLING_TRANSFERS)) == 0
    output = capsys.readouterr().out
    assert "(settling_error 9.9682e-03 after 45 ns), ratio 1.191, limits 0.714 to 1.4" in line(output, "estimate ")
    assert output.rstrip().endswith("pass")


# the same logs with the settling error of a tau 1.2 times the estimate
def test_real_looking_case_passes(capsys, tmp_path):
    assert run(write_spec(tmp_path, settling=settling_at(1.2))) == 0
    output = capsys.readouterr().out
    assert "out of limits" not in output
    # the power-down current at ff_hot is over the budget's 5.5 nA, which is printed and does not fail
    currents = [text for text in output.splitlines() if "power-down" in text and "ff_hot" in text]
    assert currents[0].endswith("10.89 nA over")
    assert output.rstrip().endswith("pass")


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("value, status", [("76.701", 1), ("76.700", 0), ("76.699", 0)])
def test_gain_max_limit(capsys, tmp_path, corner, value, status):
    dc = {corner: replaced(DC[corner], "gain_db_max", value)}
    assert run(write_spec(tmp_path, dc, settling_at(1.0))) == status
    output = capsys.readouterr().out
    assert line(output, "greatest gain_db_max:") == f"greatest gain_db_max: {value} dB at {corner}"
    assert line(output, f"{corner} ").endswith("out of limits") == (status == 1)


@pytest.mark.parametrize("values, worst", [
    ({"tt": "76.0", "ss_cold": "75.0", "ff_hot": "74.0"}, "tt"),
    ({"tt": "74.0", "ss_cold": "75.0", "ff_hot": "76.0"}, "ff_hot"),
    ({"tt": "75.0", "ss_cold": "74.0", "ff_hot": "76.0"}, "ff_hot"),
])
def test_greatest_corner_is_named(capsys, tmp_path, values, worst):
    dc = {corner: replaced(DC[corner], "gain_db_max", value) for corner, value in values.items()}
    assert run(write_spec(tmp_path, dc, settling_at(1.0))) == 0
    assert line(capsys.readouterr().out, "greatest gain_db_max:").endswith(f"at {worst}")


# the bench's gain at Vod = 0 against the hand gain, higher and lower, each side of the factor 1.4
@pytest.mark.parametrize("ratio, status", [
    (1.4 * 1.01, 1),
    (1.4 * 0.99, 0),
    (1 / 1.4 * 1.01, 0),
    (1 / 1.4 * 0.99, 1),
    (2.0, 1),
    (0.5, 1),
])
def test_hand_gain_limits(capsys, tmp_path, ratio, status):
    assert run(write_spec(tmp_path, {"tt": gain_at(ratio)}, settling_at(1.0))) == status
    output = capsys.readouterr().out
    assert line(output, "hand gain ").endswith("out of limits") == (status == 1)
    assert output.rstrip().endswith("pass" if status == 0 else "fail")


# the bench's tau against the estimate, slower and faster, each side of TAU_FACTOR = 1.4 and 1 / 1.4, and
# the printed logs' tau (1.191 of the estimate, 1.2 here) taken twice and halved
@pytest.mark.parametrize("ratio, status", [
    (1.4 * 1.01, 1),
    (1.4 * 0.99, 0),
    (1 / 1.4 * 1.01, 0),
    (1 / 1.4 * 0.99, 1),
    (1.2 * 2, 1),
    (1.2 / 2, 1),
])
def test_settling_limits(capsys, tmp_path, ratio, status):
    assert run(write_spec(tmp_path, settling=settling_at(ratio))) == status
    output = capsys.readouterr().out
    assert f"ratio {ratio:.3f}" in line(output, "estimate ")
    assert line(output, "estimate ").endswith("out of limits") == (status == 1)


# the printed logs with a stray just each side of the strays that put the ratio on 1.4 and 1 / 1.4
# (worked out above TAU_ESTIMATE_NS): more stray, a slower estimate and a smaller ratio
@pytest.mark.parametrize("stray, ratio, status", [
    (75.7, 1.414, 1),
    (149.6, 1.386, 0),
    (3585.6, 0.721, 0),
    (3730.3, 0.707, 1),
])
def test_stray_limits(capsys, tmp_path, stray, ratio, status):
    assert run(write_spec(tmp_path, netlist=extracted(stray))) == status
    output = capsys.readouterr().out
    assert line(output, "summing-node stray ").endswith(
        f"half P {stray:.2f} fF, half N 5.00 fF; the larger, {stray:.2f} fF, added to Ctot")
    assert f"ratio {ratio:.3f}" in line(output, "estimate ")
    assert line(output, "estimate ").endswith("out of limits") == (status == 1)
    assert output.rstrip().endswith("pass" if status == 0 else "fail")


# the larger half is taken, whichever it is: NETLIST with its halves swapped
def test_larger_half_is_taken(tmp_path):
    swapped = NETLIST.replace("_P_", "_Q_").replace("_N_", "_P_").replace("_Q_", "_N_")
    swapped = swapped.replace(f"cap_array {PORTS.replace('_P_', '_Q_').replace('_N_', '_P_').replace('_Q_', '_N_')}",
                              f"cap_array {PORTS}")
    parts = ota_hand.estimate(OTA, ARRAY, netlist_of(write_spec(tmp_path, netlist=swapped)), 7.75509e-4)
    assert parts["strays"] == pytest.approx({"p": STRAY_N_FF, "n": STRAY_P_FF}, rel=1e-12)
    assert parts["stray"] == pytest.approx(STRAY_P_FF, rel=1e-12)
    assert parts["tau_ns"] == pytest.approx(TAU_ESTIMATE_NS, rel=1e-4)


# extracted netlists that give no stray: each fails with a message and prints nothing
@pytest.mark.parametrize("old, new, message", [
    ("Cw4 CF0_P_TOP VSS 1e-13", "Cw4 CF0_P_TOP VSS 1e-1e3", "Cw4: cannot parse '1e-1e3' as a number of farads"),
    ("Cw4 CF0_P_TOP VSS 1e-13", "Cw4 CF0_P_TOP VSS 0.1p", "Cw4: cannot parse '0.1p' as a number of farads"),
    ("Cw4 CF0_P_TOP VSS 1e-13", "Cw4 CF0_P_TOP VSS", "cannot parse 'Cw4 CF0_P_TOP VSS' as a capacitor"),
    ("Cw4 CF0_P_TOP VSS 1e-13", "Cw4 CF0_P_TOP VSS 1e-13 m=2", "cannot parse 'Cw4 CF0_P_TOP VSS 1e-13 m=2'"),
    ("Cw4 CF0_P_TOP VSS 1e-13", "Cw4 CF0_P_TOP VSS 0", "Cw4: value 0 is not a finite positive capacitance"),
    ("Cw4 CF0_P_TOP VSS 1e-13", "Cw4 CF0_P_TOP VSS -1e-13", "Cw4: value -1e-13 is not a finite positive"),
    ("Cw4 CF0_P_TOP VSS 1e-13", "Cw4 CF0_P_TOP VSS nan", "Cw4: value nan is not a finite positive"),
    ("Cw6 CS_P_TOP untied_substrate 9e-14\n", "", "CS_P_TOP is on no capacitor line"),
    ("Cw10 CS_N_TOP untied_substrate 1e-13\n", "", "CS_N_TOP is on no capacitor line"),
    (" CK_N_TOP CK_N_BOT", " CK_N_BOT", "CK_N_TOP is not a port of cap_array"),
    (".subckt cap_array", ".subckt cap_array_other", "no .subckt cap_array"),
])
def test_bad_netlist_fails(capsys, tmp_path, old, new, message):
    assert NETLIST.count(old) == 1
    folder = write_spec(tmp_path, netlist=NETLIST.replace(old, new))
    assert run(folder) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(netlist_of(folder)) in captured.err
    assert message in captured.err


def test_netlist_without_capacitors_fails(capsys, tmp_path):
    text = "".join(line + "\n" for line in NETLIST.splitlines() if not line.startswith("Cw"))
    folder = write_spec(tmp_path, netlist=text)
    assert run(folder) == 1
    assert f"{netlist_of(folder)}: no capacitor line" in capsys.readouterr().err


def test_missing_netlist_fails(capsys, tmp_path):
    folder = write_spec(tmp_path)
    netlist_of(folder).unlink()
    assert run(folder) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{netlist_of(folder)}: file not found" in captured.err


# logs that give no usable figure
@pytest.mark.parametrize("corner, name, value, message", [
    ("ss_cold", "gain_db_max", None, 'ota_dc/ss_cold/command.log: no line "gain_db_max = NUMBER"'),
    ("ff_hot", "current_ua", None, 'ota_dc/ff_hot/command.log: no line "current_ua = NUMBER"'),
    ("tt", "powerdown_current_ua", None, 'ota_dc/tt/command.log: no line "powerdown_current_ua = NUMBER"'),
    ("tt", "op_load_gds", None, 'ota_dc/tt/command.log: no line "op_load_gds = NUMBER"'),
    ("tt", "gain at Vod +0.00 V", None, 'ota_dc/tt/command.log: no line "gain at Vod +0.00 V: NUMBER dB"'),
    ("ff_hot", "gain_db_max", "7l.000", "gain_db_max: cannot parse '7l.000'"),
    ("tt", "gain at Vod +0.00 V", "73.3.4 dB", "gain at Vod +0.00 V: cannot parse '73.3.4 dB'"),
    ("tt", "gain at Vod +0.00 V", "73.34", "gain at Vod +0.00 V: cannot parse '73.34'"),
    ("tt", "op_input_gm", "nan", "op_input_gm: value nan is not finite"),
    ("ss_cold", "current_ua", "inf", "current_ua: value inf is not finite"),
    ("tt", "op_cascode_p_gds", "0", "op_cascode_p_gds: value 0 is zero"),
])
def test_bad_dc_log_fails(capsys, tmp_path, corner, name, value, message):
    folder = write_spec(tmp_path, {corner: replaced(DC[corner], name, value)}, settling_at(1.0))
    assert run(folder) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(tmp_path / "ota_dc" / corner / "command.log") in captured.err
    assert message in captured.err


@pytest.mark.parametrize("value, message", [
    (None, 'no line "settling_error = NUMBER"'),
    ("9.9682e-", "settling_error: cannot parse '9.9682e-'"),
    ("0", "settling_error: value 0 is zero"),
    ("1.5", "settling_error: value 1.5 is not below 1"),
    ("-9.9682e-03", "settling_error: value -9.9682e-03 is negative"),
])
def test_bad_settling_log_fails(capsys, tmp_path, value, message):
    assert run(write_spec(tmp_path, settling=replaced(SETTLING_TT, "settling_error", value))) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(tmp_path / "ota_settling" / "tt" / "command.log") in captured.err
    assert message in captured.err


@pytest.mark.parametrize("path", [
    "ota_dc/ff_hot/command.log",
    "ota_dc/tt/command.log",
    "ota_settling/tt/command.log",
])
def test_missing_log_fails(capsys, tmp_path, path):
    folder = write_spec(tmp_path, settling=settling_at(1.0))
    (folder / path).unlink()
    assert run(folder) == 1
    assert f"{folder / path}: file not found" in capsys.readouterr().err


def test_missing_corner_fails(capsys, tmp_path):
    folder = write_spec(tmp_path, settling=settling_at(1.0))
    for file in (folder / "ota_dc" / "ss_cold").iterdir():
        file.unlink()
    (folder / "ota_dc" / "ss_cold").rmdir()
    assert run(folder) == 1
    assert f"{folder / 'ota_dc/ss_cold/command.log'}: file not found" in capsys.readouterr().err


def test_missing_params_fails(capsys, tmp_path):
    folder = write_spec(tmp_path, settling=settling_at(1.0))
    params = tmp_path / "ota.toml"
    assert ota_hand.main(["ota_hand", str(folder), str(params), str(ARRAY), str(netlist_of(folder))]) == 1
    assert f"{params}: -: file not found" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["spec"], ["spec", "ota.toml", "cap_array.toml"]])
def test_wrong_arguments(capsys, arguments):
    assert ota_hand.main(["ota_hand", *arguments]) == 2
    assert "ARRAY_NETLIST" in capsys.readouterr().err


# the command as make runs it
@pytest.mark.parametrize("ratio, status", [(1.0, 0), (2.0, 1)])
def test_command(tmp_path, ratio, status):
    # the command reads the settling error with the bench's own phiA
    split = ota_hand.SPLIT
    folder = write_spec(tmp_path, settling=settling_at(ratio, (split.phia[1] - split.phia[0]) * ota_hand.PERIOD * 1e9))
    result = subprocess.run(
        [sys.executable, "-m", "sugarcells.checks.ota_hand", str(folder), str(OTA), str(ARRAY), str(netlist_of(folder))],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == status, result.stderr
    assert "greatest gain_db_max:" in result.stdout
