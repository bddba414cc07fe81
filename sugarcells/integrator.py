"""Switches of the differential integrator as the voltage-mapping table wires them, and the clock split.

benches/array_map.py and benches/ota_integrator.py both wire the extracted cap_array with these
ideal switches, an ideal comparator and each left plate's levels from the reference model's
Mapping, so the benches wire the table that the model runs. Ci's switches and the amplifier differ.
"""

from dataclasses import dataclass

GROUPS = ("ck", "cf0", "cf1", "cs")
HALVES = ("p", "n")
PERIOD = 100e-9

# the phases in which a left plate takes a level: the sampling clock, late phiB for b = 0
# and b = 1, and phiA
PHASES = ("phic", "zero", "one", "phia")


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Split:
    """The phases inside each clock, as (begin, end) fractions of its length.

    phiA transfers, phiB follows it, the strobe latches the bit inside phiB, and late phiB,
    which ends with phiB, puts the levels of the bit on the plates.
    """
    phia: tuple
    phib: tuple
    strobe: tuple
    late: tuple

    def __post_init__(self):
        edges = (0.0, *self.phia, *self.phib, 1.0)
        if not all(later > earlier for earlier, later in zip(edges, edges[1:])):
            raise WiringError(f"phiA {self.phia} and phiB {self.phib} must follow each other inside the clock")
        if not self.phib[0] <= self.strobe[0] < self.strobe[1] < self.late[0] < self.late[1] == self.phib[1]:
            raise WiringError(f"the strobe {self.strobe} and late phiB {self.late} must follow each other inside"
                              f" phiB {self.phib}, late phiB ending with it")


# phiA takes two thirds of the clock, because the OTA's settling sets the error of every transfer,
# while phiB only latches the bit and lets Ck sample the output (doc/ota.md, "The clock split")
SPLIT = Split(phia=(0.02, 0.67), phib=(0.72, 0.97), strobe=(0.73, 0.75), late=(0.78, 0.97))


def split(a_end, b_start, strobe_start, strobe_end, late_start):
    """A Split that keeps the start of phiA and the end of phiB and moves the edges between them."""
    return Split(phia=(SPLIT.phia[0], a_end), phib=(b_start, SPLIT.phib[1]), strobe=(strobe_start, strobe_end),
                 late=(late_start, SPLIT.phib[1]))


def levels(mapping, theta):
    """The level pins: VCM, the references, VSUM, the threshold pair for theta, and AIN at VREFN."""
    vthp, vthn = mapping.threshold_pins(theta)
    return [
        f"vvcm vcm 0 {mapping.vcm}",
        f"vvrefp vrefp 0 {mapping.vrefp}",
        f"vvrefn vrefn 0 {mapping.vrefn}",
        f"vvsum vsum 0 {mapping.vsum}",
        f"vvthp vthp 0 {vthp}",
        f"vvthn vthn 0 {vthn}",
        f"vain ain 0 {mapping.vrefn}",
    ]


def comparator():
    """The ideal comparator, which decides 1 when Vod >= VTHP - VTHN as the model does, and the latch that holds its bit.

    x = 3/2 lies on the threshold at theta = 1.5, and with ideal capacitors Vod is then zero to
    within the solver's tolerance, so a smooth comparator would leave the bit undecided there.
    """
    return [
        "bcmp cmp 0 v = v(out_p, out_n) >= v(vthp, vthn) ? 1 : 0",
        "sstrobe cmp bit strobe 0 ideal",
        "chold bit 0 1p",
        "rhold bit 0 1e13",
    ]


def controls():
    """Switch controls made from the clocks and the bit."""
    return [
        "brest rest 0 v = v(phib) + v(phic)",
        "bone one 0 v = v(late) * v(bit)",
        "bzero zero 0 v = v(late) * (1 - v(bit))",
    ]


def plate_nodes(group, half, mapping):
    """{phase: node} of one left plate, from the model's levels: vcm, vrefp, vrefn, ain or an output."""
    names = {mapping.vcm: "vcm", mapping.vrefp: "vrefp", mapping.vrefn: "vrefn"}
    upper = half.upper()
    outputs = ("out_p", "out_n")
    found = {
        "phic": mapping.left_plate(group, upper, 0, True, "ain", outputs),
        "zero": mapping.left_plate(group, upper, 0, False, "ain", outputs),
        "one": mapping.left_plate(group, upper, 1, False, "ain", outputs),
        "phia": mapping.transfer_plate(group, upper),
    }
    nodes = {}
    for phase, level in found.items():
        if isinstance(level, str):
            nodes[phase] = level
        elif level in names:
            nodes[phase] = names[level]
        else:
            raise WiringError(f"{group} of half {upper}: level {level!r} in {phase} is no pin of the bench")
    return nodes


def half_switches(half, mapping):
    """The switches of Ck, Cf0, Cf1 and Cs of one half, with a control source for each that needs one.

    Each top plate joins the half's summing node (ci_HALF_top) on phiA and rests at VSUM
    otherwise. Each bottom plate has one switch to every node that it takes in some phase,
    closed in those phases. A level that does not depend on the bit is taken on the whole of
    late phiB.
    """
    summing = f"ci_{half}_top"
    lines = []
    for group in GROUPS:
        top = f"{group}_{half}_top"
        lines += [f"s{group}_a_{half} {top} {summing} phia 0 ideal",
                  f"s{group}_b_{half} {top} vsum rest 0 ideal"]
    for group in GROUPS:
        phases = {}
        for phase, node in plate_nodes(group, half, mapping).items():
            phases.setdefault(node, []).append(phase)
        for node, used in phases.items():
            if "zero" in used and "one" in used:
                used = [phase for phase in used if phase not in ("zero", "one")] + ["late"]
            name = f"{group}_{node}_{half}"
            if len(used) == 1:
                control = used[0]
            else:
                control = f"c{name}"
                lines.append(f"b{control} {control} 0 v = {' + '.join(f'v({phase})' for phase in used)}")
            lines.append(f"s{name} {group}_{half}_bot {node} {control} 0 ideal")
    return lines


def runs(mapping, inputs, outputs, tran):
    """The control block: for each input, AIN set to it, the transient tran, and out_p, out_n and bit written."""
    lines = ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for x, path in zip(inputs, outputs, strict=True):
        lines += [f"alter vain dc = {mapping.vrefn + x * mapping.vr:.9f}", tran,
                  f"wrdata {path} v(out_p) v(out_n) v(bit)"]
    return lines + [".endc", ".end"]
