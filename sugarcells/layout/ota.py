"""The OTA drawn from the library's own cells: mos devices, the loads' diff_pair and lone MIM units.

The devices stand in one row, each in its own guard ring, under a channel of met2 tracks, one for
each net, and the capacitors stand above it. Every pin reaches its own net's track through a met3
stub and a via2, so no two nets cross on one layer, and the two halves are mirror images about x = 0.
"""

import klayout.db as kdb

from sugarcells.layout import diff_pair, finger_rows, mim_array, mos
from sugarcells.layout.painter import Painter
from sugarcells.params import RING_MIN_SPACE, ROW_MIN_LENGTH, DiffPair, MimArray, Mos
from sugarcells.tech import sky130 as tech

# every MOS instance of the schematic: name, role, drain, gate, source (load_p and load_n
# are drawn as the two devices of LOAD_PAIR)
DEVICES = (
    ("ibias_switch", "ibias_switch", "IBIAS", "PD_B", "NB"),
    ("bias_n", "bias_n", "NB", "NB", "VSS"),
    ("vbp_sink", "vbp_sink", "VBP", "NB", "VSS"),
    ("vcp_sink", "vcp_sink", "VCP", "NB", "VSS"),
    ("bias_p", "bias_p", "VBP", "VBP", "VDD"),
    ("vcn_source", "vcn_source", "VCN", "VBP", "VDD"),
    ("vcn_diode", "vcn_diode", "VCN", "VCN", "VSS"),
    ("vcp_diode", "vcp_diode", "VCP", "VCP", "VDD"),
    ("tail", "tail", "TAIL", "CMC", "VSS"),
    ("input_p", "input", "XN", "GP", "TAIL"),
    ("input_n", "input", "XP", "GN", "TAIL"),
    ("cascode_n_p", "cascode_n", "OUTN", "VCN", "XN"),
    ("cascode_n_n", "cascode_n", "OUTP", "VCN", "XP"),
    ("cascode_p_p", "cascode_p", "OUTN", "VCP", "YN"),
    ("cascode_p_n", "cascode_p", "OUTP", "VCP", "YP"),
    ("load_p", "load", "YN", "VBP", "VDD"),
    ("load_n", "load", "YP", "VBP", "VDD"),
    ("storage_p", "storage", "GP", "PHC", "OUTN"),
    ("storage_n", "storage", "GN", "PHC", "OUTP"),
    ("cmfb_vcm_n_p", "cmfb_n", "CRLP", "CM1", "VCM"),
    ("cmfb_vcm_n_n", "cmfb_n", "CRLN", "CM1", "VCM"),
    ("cmfb_vcm_p_p", "cmfb_p", "CRLP", "CM1_B", "VCM"),
    ("cmfb_vcm_p_n", "cmfb_p", "CRLN", "CM1_B", "VCM"),
    ("cmfb_out_n_p", "cmfb_n", "CRLP", "CM2", "OUTP"),
    ("cmfb_out_n_n", "cmfb_n", "CRLN", "CM2", "OUTN"),
    ("cmfb_out_p_p", "cmfb_p", "CRLP", "CM2_B", "OUTP"),
    ("cmfb_out_p_n", "cmfb_p", "CRLN", "CM2_B", "OUTN"),
    ("cmfb_nb_p", "cmfb_bias", "CRRP", "CM1", "NB"),
    ("cmfb_nb_n", "cmfb_bias", "CRRN", "CM1", "NB"),
    ("cmfb_cmc_p", "cmfb_bias", "CRRP", "CM2", "CMC"),
    ("cmfb_cmc_n", "cmfb_bias", "CRRN", "CM2", "CMC"),
    ("pd_nb", "pd_n", "NB", "PD", "VSS"),
    ("pd_vcn", "pd_n", "VCN", "PD", "VSS"),
    ("pd_cmc", "pd_n", "CMC", "PD", "VSS"),
    ("pd_vbp", "pd_p", "VBP", "PD_B", "VDD"),
    ("pd_vcp", "pd_p", "VCP", "PD_B", "VDD"),
    ("pd_outp", "pd_n", "OUTP", "PD", "VCM"),
    ("pd_outn", "pd_n", "OUTN", "PD", "VCM"),
    ("pd_gp", "pd_n", "GP", "PD", "VCM"),
    ("pd_gn", "pd_n", "GN", "PD", "VCM"),
)

# every capacitor: name, role, top plate, bottom plate
CAPS = (
    ("cos_p", "cos", "GP", "INP"),
    ("cos_n", "cos", "GN", "INN"),
    ("cc_p", "cc", "CMC", "OUTP"),
    ("cc_n", "cc", "CMC", "OUTN"),
    ("cr_p", "cr", "CRRP", "CRLP"),
    ("cr_n", "cr", "CRRN", "CRLN"),
)

# The row from the centre outwards, the left-hand one of each pair drawn mirrored. The
# input pair lies next to the loads, and the common-mode feedback next to the tail, so
# that CMC and the plates of Cc and Cr, whose units are only 2 um, see short tracks. A
# capacitor's place in the row is only a gap for its stubs, and the unit stands above the
# channel, outwards of the gap.
CENTRE = "load"
PAIRS = (
    ("input_p", "input_n"),
    ("tail_p", "tail_n"),
    ("cmfb_cmc_n", "cmfb_cmc_p"),
    ("cc_n", "cc_p"),
    ("pd_nb", "pd_cmc"),
    ("cmfb_nb_n", "cmfb_nb_p"),
    ("cmfb_vcm_n_n", "cmfb_vcm_n_p"),
    ("cmfb_vcm_p_n", "cmfb_vcm_p_p"),
    ("cr_n", "cr_p"),
    ("cmfb_out_n_n", "cmfb_out_n_p"),
    ("cmfb_out_p_n", "cmfb_out_p_p"),
    ("cascode_n_p", "cascode_n_n"),
    ("cascode_p_p", "cascode_p_n"),
    ("storage_p", "storage_n"),
    ("pd_gp", "pd_gn"),
    ("cos_p", "cos_n"),
    ("pd_outn", "pd_outp"),
)
LEFT_END = ("ibias_switch", "bias_n", "vbp_sink", "vcp_sink", "pd_vcn")
RIGHT_END = ("bias_p", "vcn_source", "vcn_diode", "vcp_diode", "pd_vbp", "pd_vcp")

# The tail is drawn as two halves of its fingers, one on each side, which LVS merges.
TAIL_HALVES = ("tail_p", "tail_n")

# The loads share one interdigitated diff_pair, load_n as A and load_p as B, so that the
# bus of A, which is reached past the pair's right-hand end, belongs to the right half.
# With an odd number of finger pairs the row is its own mirror image with A and B swapped.
LOAD_PAIR = {"DA": "YP", "DB": "YN", "GA": "VBP", "GB": "VBP", "S": "VDD", "B": "VDD"}
LOAD_DUMMIES = 2

# Rows of the channel from the row of devices upwards. A row of two holds the net of the
# left half left of the axis and its twin right of it, so the channel is its own mirror
# image with the two halves' nets swapped. An empty row keeps the common-mode feedback's
# nets, whose capacitors are only 2 um, clear of their neighbours, and GP keeps away from
# OUTN, to which it would add a Miller capacitance.
CHANNEL = (("VSS",), ("VDD",), ("VBP",), ("VCN",), ("TAIL",), ("XN", "XP"), ("VCP",), ("OUTN", "OUTP"), ("NB",),
           ("YN", "YP"), ("IBIAS",), ("GP", "GN"), ("INP", "INN"), (), ("CMC",), (), ("CRLN", "CRLP"), (),
           ("CRRN", "CRRP"), (), ("VCM",), ("PD",), ("PD_B",), ("PHC",), ("CM1",), ("CM1_B",), ("CM2",), ("CM2_B",))

# A mos device's columns from the left, the body taken up twice. It lies between the gate
# and the source and between the source and the drain, because a few fF from a clock or
# across a switch move the common-mode feedback, whose capacitors are 2 um units.
MOS_COLUMNS = ("G", "B", "S", "B", "D")

# via stacks, stubs and tracks
VIA1_PAD = tech.VIA1_SIZE + 2 * tech.VIA1_MET2_ENCLOSURE_ADJACENT  # m2.5 and via.5a on every side
VIA1_PAD_ACROSS = tech.VIA1_SIZE + 2 * tech.VIA1_MET1_ENCLOSURE
VIA2_PAD = tech.VIA2_SIZE + 2 * tech.VIA2_MET2_ENCLOSURE  # via2.4
VIA2_REACH = tech.VIA2_SIZE / 2 + 0.09  # met2 past a via2 on one of each two adjacent sides (via2.4a)
STUB_WIDTH = tech.VIA2_SIZE + 2 * tech.VIA2_MET3_ENCLOSURE_ADJACENT
STUB_END = 0.20  # from a via2's centre to its stub's end, past via2.5
COLUMN_PITCH = 0.70
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.50
CELL_GAP = 1.50  # nwell.2a between the wells of two pfets
CHANNEL_GAP = 1.00  # between the channel and the sub-cells on either side
PIN_LENGTH = 1.0

# GDS attribute that names each instance of the top cell (input_p, load and so on)
NAME_PROPERTY = 1

METALS = ("met1", "met2", "met3", "met4")


class Wrapper:
    """A sub-cell from y = 0 with its pins taken up in met3 to top, in a cell of its own.

    columns holds (pin, x) for every stub, and footprint the span that the stubs
    need in the row: the whole cell for a device, the columns alone for a MIM unit.
    """

    def __init__(self, layout, sub, top, name):
        self.cell = layout.create_cell(name)
        paint = Painter(layout, self.cell)
        box = sub.dbbox()
        shift = kdb.DVector(-box.left, -box.bottom)
        self.cell.insert(kdb.DCellInstArray(sub.cell_index(), kdb.DTrans(shift)))
        pins = [(pin, metal, shape.moved(shift), side) for pin, metal, shape, side in take_pins(layout, sub)]
        self.upside_down = any(metal == "met3" for _, metal, _, _ in pins)
        if {pin for pin, _, _, _ in pins} == set(MOS_COLUMNS):
            pins += [found for found in pins if found[0] == "B"]

        # a MIM unit's bottom bus has the via1 of its own track at its right-hand end
        if self.upside_down:
            pins = [(pin, metal, shape, "far" if metal == "met1" else side) for pin, metal, shape, side in pins]

        self.columns = []
        for (pin, metal, shape, side), x in zip(pins, columns_for(pins, box.width())):
            stub(paint, metal, shape, side, x, top)
            self.columns.append((pin, x))
        self.box = self.cell.dbbox()
        if self.upside_down:
            xs = [x for _, x in self.columns]
            self.footprint = (min(xs) - STUB_WIDTH / 2, max(xs) + STUB_WIDTH / 2)
        else:
            self.footprint = (self.box.left, self.box.right)


def take_pins(layout, cell):
    """The sub-cell's pins as (name, metal, box, side), with its labels and pin shapes removed.

    The sub-cells' own names (D, S, B and so on) would join the nets of every device
    once Magic flattens the layout, so only the top cell keeps labels. side tells
    where a met2 bus of a diff_pair's channel can take its via2: its outer edge for
    the lowest ("down") and highest ("up") bus, past either end for the ones between.
    """
    pins = []
    for metal in METALS:
        label = layout.find_layer(*tech.LAYERS[f"{metal}.label"])
        pin = layout.find_layer(*tech.LAYERS[f"{metal}.pin"])
        if label is None:
            continue
        boxes = [shape.dbox for shape in cell.shapes(pin).each()] if pin is not None else []
        for text in cell.shapes(label).each():
            point = kdb.DPoint(text.dtext.trans.disp.x, text.dtext.trans.disp.y)
            found = [box for box in boxes if box.contains(point)]
            if len(found) != 1:
                raise ValueError(f"pin {text.dtext.string} of {cell.name} has {len(found)} pin boxes")
            pins.append([text.dtext.string, metal, found[0], None])
        cell.shapes(label).clear()
        if pin is not None:
            cell.shapes(pin).clear()

    buses = sorted((found for found in pins if found[1] == "met2"), key=lambda found: found[2].center().y)
    for index, found in enumerate(buses):
        if index == 0:
            found[3] = "down"
        elif index == len(buses) - 1:
            found[3] = "up"
        else:
            found[3] = "left" if index % 2 else "right"
    return [tuple(found) for found in pins]


def columns_for(pins, width):
    """A stub column for each pin, over the sub-cell where there is room.

    A pin on met3 (a MIM unit's top bus) is reached by a met3 jog, which no other stub
    may cross, so the columns of a MIM unit lie beyond its right-hand edge, the highest
    pin nearest. A mos device's columns follow MOS_COLUMNS.
    """
    if any(metal == "met3" for _, metal, _, _ in pins):
        order = sorted(range(len(pins)), key=lambda index: -pins[index][2].center().y)
        found = [0.0] * len(pins)
        for place, index in enumerate(order):
            found[index] = tech.snap(width + CELL_GAP / 2 + place * COLUMN_PITCH)
        return found
    if sorted(pin for pin, _, _, _ in pins) == sorted(MOS_COLUMNS):
        places = {}
        found = []
        for pin, _, _, _ in pins:
            place = [index for index, name in enumerate(MOS_COLUMNS) if name == pin][places.get(pin, 0)]
            places[pin] = places.get(pin, 0) + 1
            found.append(tech.snap(STUB_WIDTH / 2 + place * COLUMN_PITCH))
        return found

    # buses reached past their ends, beyond the sub-cell's side
    found = [None] * len(pins)
    beyond = {}
    for index, (_, _, _, side) in enumerate(pins):
        if side in ("left", "right"):
            count = beyond.get(side, 0)
            beyond[side] = count + 1
            step = CELL_GAP / 2 + count * COLUMN_PITCH
            found[index] = tech.snap(width + step if side == "right" else -step)

    # the rest on a grid from the left, clear of those
    taken = [x for x in found if x is not None]
    free = []
    index = 0
    while len(free) < len(pins) or free[-1] < width - STUB_WIDTH / 2:
        x = tech.snap(STUB_WIDTH / 2 + index * COLUMN_PITCH)
        if all(abs(x - other) >= COLUMN_PITCH - 1e-9 for other in taken):
            free.append(x)
        index += 1
    for index, (_, _, shape, _) in enumerate(pins):
        if found[index] is not None:
            continue
        reach = VIA2_REACH
        best = min(free, key=lambda x: (abs(x - min(max(x, shape.left + reach), shape.right - reach)), x))
        free.remove(best)
        found[index] = best
    return found


def stub(paint, metal, pin, side, x, top):
    """From a pin to a met3 column at x that runs up to top.

    side is that of take_pins for a met2 bus, and "far" puts the via1 on a met1 pin at
    its left-hand end, away from the column.
    """
    y = tech.snap(pin.center().y)
    if metal == "met3":
        near = min(max(x, pin.left), pin.right)
        paint.box("met3", near, pin.bottom, x + STUB_WIDTH / 2, pin.top)
    elif metal == "met2":
        # a via2 on a bus of the diff_pair's channel, whose buses keep m2.2 and no more
        if side == "down":
            y = tech.snap(pin.top - VIA2_PAD / 2)
        elif side == "up":
            y = tech.snap(pin.bottom + VIA2_PAD / 2)
        elif side == "right":
            paint.box("met2", pin.right, pin.bottom, x, pin.top)
        elif side == "left":
            paint.box("met2", x, pin.bottom, pin.left, pin.top)
        else:
            raise ValueError(f"no place for a via2 on a met2 pin placed {side!r}")
        paint.box("met2", x - VIA2_REACH, y - VIA2_PAD / 2, x + VIA2_REACH, y + VIA2_PAD / 2)
        paint.cut("via2", x, y, tech.VIA2_SIZE)
    elif metal == "met1":
        reach = VIA1_PAD / 2
        if pin.height() < VIA1_PAD_ACROSS:
            raise ValueError(f"pin of {pin.height():.3f} um in height too low for a via1")

        # the via1's pad reaches past a bus narrower than itself, to keep via.5a along it
        if side == "far":
            px = tech.snap(pin.left + reach)
        elif pin.width() >= VIA1_PAD:
            px = tech.snap(min(max(x, pin.left + reach), pin.right - reach))
        else:
            px = tech.snap(pin.center().x)
        paint.box("met1", px - reach, y - VIA1_PAD_ACROSS / 2, px + reach, y + VIA1_PAD_ACROSS / 2)
        paint.cut("via1", px, y, tech.VIA1_SIZE)
        paint.box("met2", min(px - reach, x - VIA2_REACH), y - reach, max(px + reach, x + VIA2_REACH), y + reach)
        paint.cut("via2", x, y, tech.VIA2_SIZE)
    else:
        raise ValueError(f"no via stack from a pin on {metal}")
    paint.box("met3", x - STUB_WIDTH / 2, y - STUB_END, x + STUB_WIDTH / 2, top)


def sub_cell(layout, params, role, name):
    """The library's own cell for a role: a lone MIM unit, the loads' diff_pair or a mos device.

    tail_half is one of the two halves of the tail.
    """
    if role in params.caps:
        w, l = params.caps[role]
        return mim_array.draw(layout, MimArray(name, w, l, {role: 1}, ((role,),)), ring=False, shields=False)
    if role == "tail_half":
        tail = params.devices["tail"]
        if tail.fingers % 2:
            raise ValueError(f"the tail is drawn in two halves and needs an even number of fingers, got {tail.fingers}")
        return mos.draw(layout, Mos(name, tail.device, tail.w, tail.l, tail.fingers // 2, RING_MIN_SPACE))
    device = params.devices[role]
    if role == "load":
        if device.fingers % 2:
            raise ValueError(f"the loads' diff_pair needs an even number of fingers, got {device.fingers}")
        if device.l < ROW_MIN_LENGTH - 1e-9:
            raise ValueError(f"the loads' diff_pair needs l of at least {ROW_MIN_LENGTH} um, got {device.l}")
        pair = DiffPair(name, device.device, device.w, device.l, device.fingers, "interdigitated",
                        LOAD_DUMMIES, RING_MIN_SPACE)
        return diff_pair.draw(layout, pair)
    return mos.draw(layout, Mos(name, device.device, device.w, device.l, device.fingers, RING_MIN_SPACE))


def instances(params):
    """Every instance of the layout by name: its role and its nets by the sub-cell's pin names."""
    found = {}
    for name, role, drain, gate, source in DEVICES:
        body = "VDD" if tech.MOS_DEVICES[params.devices[role].device]["polarity"] == "p" else "VSS"
        nets = {"D": drain, "G": gate, "S": source, "B": body}
        if role == "tail":
            for half in TAIL_HALVES:
                found[half] = ("tail_half", nets)
        elif role != "load":
            found[name] = (role, nets)
    found["load"] = ("load", dict(LOAD_PAIR))
    for name, role, top, bottom in CAPS:
        found[name] = (role, {f"{role.upper()}_TOP": top, f"{role.upper()}_BOT": bottom})
    return found


def draw(layout, params, name=None):
    """Draw the OTA of an Ota parameter set and return its cell."""
    cell = layout.create_cell(name or params.name)
    paint = Painter(layout, cell)
    placed = instances(params)

    # one sub-cell and one wrapper for each role; the devices' stubs end at one height
    roles = sorted({role for role, _ in placed.values()})
    subs = {role: sub_cell(layout, params, role, f"{cell.name}_{role}") for role in roles}
    top = tech.snap(max(subs[role].dbbox().height() for role in roles if role not in params.caps) + CHANNEL_GAP)
    wrappers = {}
    for role in roles:
        height = tech.snap(subs[role].dbbox().height() + CHANNEL_GAP) if role in params.caps else top
        wrappers[role] = Wrapper(layout, subs[role], height, f"{cell.name}_{role}_wired")
        if wrappers[role].upside_down != (role in params.caps):
            raise ValueError(f"the {role} is drawn on the wrong side of the channel")

    def wrapper_of(instance):
        return wrappers[placed[instance][0]]

    # the row outwards from the centre: the span that each footprint takes in it, and the side
    for left, right in PAIRS:
        if placed[left][0] != placed[right][0]:
            raise ValueError(f"{left} and {right} are not of one role")
    left, right = wrapper_of(CENTRE).footprint
    shift = -tech.snap((left + right) / 2)
    spans = {CENTRE: (left + shift, right + shift)}
    sides = {CENTRE: 1}
    reach = tech.snap(max(right + shift, -left - shift) + CELL_GAP)
    reaches = {-1: reach, 1: reach}
    sequence = [(instance, side) for pair in PAIRS for instance, side in zip(pair, (-1, 1))]
    sequence += [(instance, -1) for instance in LEFT_END] + [(instance, 1) for instance in RIGHT_END]
    for instance, side in sequence:
        if instance in spans:
            raise ValueError(f"{instance} is placed twice")
        left, right = wrapper_of(instance).footprint
        start = reaches[side]
        spans[instance] = (start, start + right - left) if side == 1 else (-start - (right - left), -start)
        sides[instance] = side
        reaches[side] = tech.snap(start + right - left + CELL_GAP)
    if sorted(spans) != sorted(placed):
        raise ValueError(f"{sorted(set(spans) ^ set(placed))} not placed")

    # the channel's rows, above the devices
    rows = {}
    for index, row in enumerate(CHANNEL):
        for net in row:
            rows[net] = tech.snap(top + CHANNEL_GAP + TRACK_WIDTH / 2 + index * TRACK_PITCH)
    upper = tech.snap(top + CHANNEL_GAP + len(CHANNEL) * TRACK_PITCH + CHANNEL_GAP)

    # every instance in its place, and its stubs by net: (x, end of the stub at the channel)
    columns = {}
    bodies = []
    for instance, (start, end) in spans.items():
        wrapper = wrapper_of(instance)
        left, right = wrapper.footprint
        mirrored = sides[instance] == -1
        if wrapper.upside_down:
            lift = upper + wrapper.box.top
            if mirrored:
                trans = kdb.DTrans(kdb.DTrans.M0, kdb.DVector(start - left, lift))
            else:
                trans = kdb.DTrans(kdb.DTrans.R180, kdb.DVector(end + left, lift))
        elif mirrored:
            trans = kdb.DTrans(kdb.DTrans.M90, kdb.DVector(end + left, 0.0))
        else:
            trans = kdb.DTrans(start - left, 0.0)
        placement = cell.insert(kdb.DCellInstArray(wrapper.cell.cell_index(), trans))
        placement.set_property(NAME_PROPERTY, instance)
        if wrapper.upside_down:
            bodies.append((placement.dbbox(), instance))
        for pin, x in wrapper.columns:
            net = placed[instance][1][pin]
            columns.setdefault(net, []).append((tech.snap((trans * kdb.DPoint(x, 0)).x), wrapper.upside_down))
    nets = [net for row in CHANNEL for net in row]
    if sorted(columns) != sorted(nets):
        raise ValueError(f"nets {sorted(set(columns) ^ set(nets))} are not the channel's")

    # units above the channel must keep clear of one another
    bodies.sort(key=lambda found: found[0].left)
    for (box, instance), (other, neighbour) in zip(bodies, bodies[1:]):
        if other.left - box.right < CELL_GAP - 1e-9:
            raise ValueError(f"{instance} and {neighbour} overlap above the channel")

    # the channel: a port runs to the edge, on both sides unless it has a twin, and every
    # other net as far as its farthest stub
    ports = params.ports()
    extent = max([abs(x) for found in columns.values() for x, _ in found]
                 + [max(-box.left, box.right) for box, _ in bodies])
    edge = tech.snap(extent + 1.0 + PIN_LENGTH)
    for row in (row for row in CHANNEL if row):
        y = rows[row[0]]
        xs = {net: [x for x, _ in columns[net]] for net in row}
        if len(row) == 1:
            net = row[0]
            span = edge if net in ports else tech.snap(max(abs(x) for x in xs[net]) + VIA2_REACH)
            segments = [(net, -span, span, -edge)]
        else:
            # each of the two ends as far out as the farther of the twins' stubs
            left, right = row
            inner = tech.snap(min(-max(xs[left]), min(xs[right])) - VIA2_REACH)
            if inner < tech.MET2_SPACE / 2:
                raise ValueError(f"{left} or {right} reaches past the axis into the other half")
            outer = tech.snap(max(-min(xs[left]), max(xs[right])) + VIA2_REACH)
            if left in ports:
                outer = edge
            segments = [(left, -outer, -inner, -edge), (right, inner, outer, edge - PIN_LENGTH)]
        for net, start, end, pin in segments:
            paint.box("met2", start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
            for x, from_above in columns[net]:
                if from_above:
                    paint.box("met3", x - STUB_WIDTH / 2, y - STUB_END, x + STUB_WIDTH / 2, upper)
                else:
                    paint.box("met3", x - STUB_WIDTH / 2, top, x + STUB_WIDTH / 2, y + STUB_END)
                paint.cut("via2", x, y, tech.VIA2_SIZE)
            if net in ports:
                paint.label("met2", net, pin, y - TRACK_WIDTH / 2, pin + PIN_LENGTH, y + TRACK_WIDTH / 2)
    return cell


def write_gds(params, path):
    """Write the OTA with its sub-cells into a GDS file."""
    return finger_rows.write_gds(draw, params, path)
