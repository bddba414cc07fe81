"""Common-centroid array of cap_mim_m3_1 units with a ring of dummies.

Every site holds a unit and a routing channel to its right, where each group of the column has a
met2 bottom track and a met4 top track between VSS shields, and every top stub crosses its own
bottom track once, so the wiring between a group's plates grows with its unit count. The routing
is described in doc/cap_array.md, "Routing".
"""

import klayout.db as kdb

from sugarcells.layout.painter import Painter
from sugarcells.params import DUMMY
from sugarcells.tech import sky130 as tech

# channel geometry, measured from the right edge of a unit's capm
TAB_HALF = 0.25  # half width of stubs, tabs and pads
VIA2_X = 0.60  # via2 of the bottom plate's finger
VIA1_X = 1.10  # via1 from the met2 pad down to the met1 stub
TOP_VIA_X = 1.65  # via3 from the met4 tab down to the met3 stub
BOTTOM_TRACK_X = 1.75  # centre of the first bottom track
BOTTOM_TRACK_WIDTH = 0.32  # takes via1 with m2.5 on two sides
BOTTOM_TRACK_GAP = 0.20
# A group's bottom track runs this far past the top stub of its highest unit
# in the column. It stays 1.1 um short of the next row's bottom stub even
# with the smallest unit, so it crosses no other stub.
BOTTOM_TRACK_OVERHANG = 1.0
TOP_TRACK_GAP_FROM_BOTTOM = 0.45
TOP_TRACK_WIDTH = 0.40  # takes via3 with m4.3
TOP_TRACK_GAP = 0.30
ROW_GAP = 1.60  # capm to capm between rows
BUS_WIDTH = 0.40
BUS_PITCH = 0.80
STRAP_X = -2.0  # VSS strap left of the array, joining the VSS buses
VIA3_PITCH = 0.40


class Channel:
    """Track positions of one column's channel, measured from the right edge of its capm.

    The order is VSS, then each group of the column followed by VSS, so no two
    groups run side by side, and the top tracks follow the same order.
    """

    def __init__(self, groups, vss, shields=True):
        order = [vss] if shields else []
        for group in sorted(groups):
            order += [group, vss] if shields else [group]
        self.order = order

        pitch = BOTTOM_TRACK_WIDTH + BOTTOM_TRACK_GAP
        self.bottom_x = [tech.snap(BOTTOM_TRACK_X + index * pitch) for index in range(len(order))]
        first_top = (self.bottom_x[-1] + BOTTOM_TRACK_WIDTH / 2
                     + TOP_TRACK_GAP_FROM_BOTTOM + TOP_TRACK_WIDTH / 2)
        pitch = TOP_TRACK_WIDTH + TOP_TRACK_GAP
        self.top_x = [tech.snap(first_top + index * pitch) for index in range(len(order))]

        # where the stubs land: its own track for a group, the outer VSS tracks for a dummy
        self.bottom_track = {net: self.bottom_x[order.index(net)] for net in groups}
        self.bottom_track[vss] = self.bottom_x[0]
        self.top_track = {net: self.top_x[order.index(net)] for net in groups}
        self.top_track[vss] = self.top_x[-1]
        self.stub_end = self.top_x[-1] + TAB_HALF


class Geometry:
    """Channels, pitch and bus positions of an array.

    Net k is group k and the last net is VSS. column_groups gives the groups
    of each column, ring included. The buses alternate with VSS like the tracks.
    """

    def __init__(self, unit_w, unit_l, nets, column_groups, shields=True):
        self.w = unit_w
        self.l = unit_l
        self.nets = nets
        self.vss = nets - 1
        self.channels = [Channel(groups, self.vss, shields) for groups in column_groups]

        # buses from the array outwards: VSS, group 0, VSS, group 1, ... or the groups alone
        self.bus_order = []
        for group in range(self.vss):
            self.bus_order += [self.vss, group] if shields else [group]

        stub_end = max(channel.stub_end for channel in self.channels)
        self.pitch_x = tech.snap(unit_w + stub_end + tech.CAPM_UNRELATED_MET3_SPACE + 0.06)
        self.pitch_y = tech.snap(unit_l + ROW_GAP)
        self.top_band = tech.snap(0.75 * unit_l)
        self.bottom_band = tech.snap(0.25 * unit_l)

    def bus_positions(self, rows):
        """Centre lines of the top-plate buses above the array and the bottom-plate buses below."""
        top_edge = (rows - 1) * self.pitch_y + self.l + tech.CAPM_UNRELATED_MET3_SPACE + 0.1
        top = [tech.snap(top_edge + BUS_WIDTH / 2 + index * BUS_PITCH) for index in range(len(self.bus_order))]
        bottom_edge = -tech.CAPM_MET3_ENCLOSURE - 0.6
        bottom = [tech.snap(bottom_edge - BUS_WIDTH / 2 - index * BUS_PITCH) for index in range(len(self.bus_order))]
        return top, bottom

    def bus_of(self, net):
        """Index of a net's bus: a group's own, or the innermost VSS bus."""
        return self.bus_order.index(net)


def check_geometry(geometry):
    """Fail early on an arrangement that would break a rule of the tech module."""
    enclosure = tech.CAPM_MET3_ENCLOSURE
    plate_gap = geometry.pitch_y - geometry.l - 2 * enclosure
    if plate_gap < tech.CAPM_BOTTOM_PLATE_SPACE:
        raise ValueError(f"bottom plates {plate_gap:.3f} um apart, below capm.2b")
    if geometry.pitch_y - geometry.l - enclosure < tech.CAPM_UNRELATED_MET3_SPACE:
        raise ValueError("met3 of the next row too close to capm")
    if TOP_VIA_X - TAB_HALF < tech.CAPM_UNRELATED_MET3_SPACE:
        raise ValueError("top stub too close to its own capm")
    band_gap = geometry.top_band - geometry.bottom_band - 2 * TAB_HALF
    if band_gap < tech.MET3_WIDE_SPACE:
        raise ValueError(f"unit of {geometry.l} um leaves {band_gap:.3f} um between its stubs")


def draw(layout, params, name=None, ring=True, shields=True):
    """Draw the array of a MimArray parameter set and return its cell.

    ring=False leaves out the ring of dummies, and shields=False the VSS tracks and buses
    beside the groups' own, for a lone unit inside a larger cell.
    """
    if not shields and (ring or any(group == DUMMY for _, _, group in params.sites())):
        raise ValueError("an array without shields has no VSS track for dummies, so it takes no ring and no dummy site")
    names = list(params.groups)
    vss = len(names)
    margin = 1 if ring else 0
    columns = params.columns + 2 * margin
    rows = len(params.rows) + 2 * margin
    track_of = {group: index for index, group in enumerate(names)}
    track_of[DUMMY] = vss
    inner = {(column + margin, row + margin): group for column, row, group in params.sites()}
    column_groups = [{track_of[group] for (site_column, _), group in inner.items()
                      if site_column == column and group != DUMMY}
                     for column in range(columns)]

    geometry = Geometry(params.unit_w, params.unit_l, vss + 1, column_groups, shields)
    check_geometry(geometry)
    cell = layout.create_cell(name or params.name)
    paint = Painter(layout, cell)

    # rows that each net occupies in each column, so tracks run only as far as needed
    spans = {}
    for row in range(rows):
        for column in range(columns):
            track = track_of[inner.get((column, row), DUMMY)]
            _unit(paint, geometry, geometry.channels[column],
                  column * geometry.pitch_x, row * geometry.pitch_y, track)
            low, high = spans.get((column, track), (row, row))
            spans[column, track] = (min(low, row), max(high, row))

    _channels(paint, geometry, columns, rows, spans)
    _buses(paint, geometry, columns, rows, names)
    return cell


def _unit(paint, g, channel, x0, y0, track):
    w, l = g.w, g.l
    right = x0 + w
    enclosure = tech.CAPM_MET3_ENCLOSURE

    # capacitor and its plates
    paint.box("capm", x0, y0, right, y0 + l)
    paint.box("met3", x0 - enclosure, y0 - enclosure, right + enclosure, y0 + l + enclosure)
    paint.box("met4", x0, y0, right, y0 + l)
    inset = tech.CAPM_VIA3_ENCLOSURE + tech.VIA3_SIZE / 2
    for x in _centres(x0 + inset, right - inset):
        for y in _centres(y0 + inset, y0 + l - inset):
            paint.cut("via3", x, y, tech.VIA3_SIZE)

    # bottom plate: met3 finger, via2, met2 pad, via1, met1 stub to its track
    yb = y0 + g.bottom_band
    x_via2 = right + VIA2_X
    x_via1 = right + VIA1_X
    x_track = right + channel.bottom_track[track]
    paint.box("met3", right, yb - TAB_HALF, x_via2 + TAB_HALF, yb + TAB_HALF)
    paint.cut("via2", x_via2, yb, tech.VIA2_SIZE)
    paint.box("met2", x_via2 - TAB_HALF, yb - TAB_HALF, x_via1 + TAB_HALF, yb + TAB_HALF)
    paint.cut("via1", x_via1, yb, tech.VIA1_SIZE)
    paint.box("met1", x_via1 - TAB_HALF, yb - TAB_HALF, x_track + TAB_HALF, yb + TAB_HALF)
    paint.cut("via1", x_track, yb, tech.VIA1_SIZE)

    # top plate: met4 tab, via3, met3 stub to its track
    yt = y0 + g.top_band
    x_via3 = right + TOP_VIA_X
    x_track = right + channel.top_track[track]
    paint.box("met4", right - TAB_HALF, yt - TAB_HALF, x_via3 + TAB_HALF, yt + TAB_HALF)
    paint.cut("via3", x_via3, yt, tech.VIA3_SIZE)
    paint.box("met3", x_via3 - TAB_HALF, yt - TAB_HALF, x_track + TAB_HALF, yt + TAB_HALF)
    paint.cut("via3", x_track, yt, tech.VIA3_SIZE)


def _centres(low, high):
    """Cut centres at VIA3_PITCH spread evenly from low to high."""
    count = int((high - low) / VIA3_PITCH + 1e-9) + 1
    start = (low + high) / 2 - (count - 1) * VIA3_PITCH / 2
    return [start + index * VIA3_PITCH for index in range(count)]


def _channels(paint, g, columns, rows, spans):
    """Tracks of each channel: a group's from its bus to its farthest unit in the column, VSS full length."""
    top_bus, bottom_bus = g.bus_positions(rows)
    for column, channel in enumerate(g.channels):
        right = column * g.pitch_x + g.w
        for x, net in zip(channel.top_x, channel.order):
            if net == g.vss:
                low = 0
            elif (column, net) in spans:
                low = spans[column, net][0]
            else:
                continue
            y = top_bus[g.bus_of(net)]
            half = TOP_TRACK_WIDTH / 2
            bottom_end = low * g.pitch_y + g.top_band - TAB_HALF
            paint.box("met4", right + x - half, bottom_end, right + x + half, y + BUS_WIDTH / 2)
            paint.cut("via3", right + x, y, tech.VIA3_SIZE)
        for x, net in zip(channel.bottom_x, channel.order):
            if net == g.vss:
                top_end = (rows - 1) * g.pitch_y + g.bottom_band + TAB_HALF
            elif (column, net) in spans:
                high = spans[column, net][1]
                top_end = high * g.pitch_y + g.top_band + TAB_HALF + BOTTOM_TRACK_OVERHANG
            else:
                continue
            y = bottom_bus[g.bus_of(net)]
            half = BOTTOM_TRACK_WIDTH / 2
            paint.box("met2", right + x - half, y - BUS_WIDTH / 2, right + x + half, top_end)
            paint.cut("via1", right + x, y, tech.VIA1_SIZE)


def _buses(paint, g, columns, rows, names):
    top_bus, bottom_bus = g.bus_positions(rows)
    half = BUS_WIDTH / 2
    left = STRAP_X - half
    last = (columns - 1) * g.pitch_x + g.w
    top_end = last + g.channels[-1].top_x[-1] + TAB_HALF
    bottom_end = last + g.channels[-1].bottom_x[-1] + TAB_HALF
    for top, bottom in zip(top_bus, bottom_bus):
        paint.box("met3", left, top - half, top_end, top + half)
        paint.box("met1", left, bottom - half, bottom_end, bottom + half)

    # VSS strap in met2 joins every VSS bus of both kinds
    if g.vss in g.bus_order:
        paint.box("met2", STRAP_X - half, bottom_bus[-1] - half, STRAP_X + half, top_bus[-1] + half)
    for index, net in enumerate(g.bus_order):
        if net == g.vss:
            paint.cut("via1", STRAP_X, bottom_bus[index], tech.VIA1_SIZE)
            paint.cut("via2", STRAP_X, top_bus[index], tech.VIA2_SIZE)

    # pins at the right ends of the buses
    for k, group in enumerate(names):
        y = top_bus[g.bus_of(k)]
        paint.label("met3", f"{group.upper()}_TOP", top_end - 1.0, y - half, top_end, y + half)
        y = bottom_bus[g.bus_of(k)]
        paint.label("met1", f"{group.upper()}_BOT", bottom_end - 1.0, y - half, bottom_end, y + half)
    if g.vss in g.bus_order:
        y = top_bus[g.bus_of(g.vss)]
        paint.label("met3", "VSS", top_end - 1.0, y - half, top_end, y + half)


def write_gds(params, path):
    """Write the array alone into a GDS file."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = draw(layout, params)
    layout.write(str(path))
    return cell
