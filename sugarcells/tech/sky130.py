"""SKY130 layers and the rule values that the generators draw to.

Every value is in micrometres and names its rule in the SKY130 periphery
rules. Where Magic's full rule set is stricter than the rule as written, the
Magic value is the one kept here and the comment says so.
"""

NAME = "sky130"

# database unit and manufacturing grid
DBU = 0.001
GRID = 0.005

# GDS layer and datatype
LAYERS = {
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
}

# met1
MET1_WIDTH = 0.14  # m1.1
MET1_SPACE = 0.14  # m1.2

# via1
VIA1_SIZE = 0.15  # via.1a
VIA1_SPACE = 0.17  # via.2
VIA1_MET1_ENCLOSURE = 0.055  # via.4a
VIA1_MET1_ENCLOSURE_ADJACENT = 0.085  # via.5a
VIA1_MET2_ENCLOSURE = 0.055  # m2.4
VIA1_MET2_ENCLOSURE_ADJACENT = 0.085  # m2.5

# met2
MET2_WIDTH = 0.14  # m2.1
MET2_SPACE = 0.14  # m2.2

# via2
VIA2_SIZE = 0.20  # via2.1a
VIA2_SPACE = 0.20  # via2.2
VIA2_MET2_ENCLOSURE = 0.04  # via2.4
VIA2_MET3_ENCLOSURE = 0.065  # m3.4
VIA2_MET3_ENCLOSURE_ADJACENT = 0.085  # via2.5

# met3
MET3_WIDTH = 0.30  # m3.1
MET3_SPACE = 0.30  # m3.2
MET3_WIDE_SPACE = 0.40  # m3.3c, m3.3d: either side wider than 3 um

# via3
VIA3_SIZE = 0.20  # via3.1
VIA3_SPACE = 0.20  # via3.2
VIA3_MET3_ENCLOSURE = 0.06  # via3.4
VIA3_MET3_ENCLOSURE_ADJACENT = 0.09  # via3.5
VIA3_MET4_ENCLOSURE = 0.065  # m4.3

# met4
MET4_WIDTH = 0.30  # m4.1
MET4_SPACE = 0.30  # m4.2
MET4_WIDE_SPACE = 0.40  # m4.5a, m4.5b: either side wider than 3 um

# MIM capacitor cap_mim_m3_1 (capm over a met3 bottom plate)
CAPM_WIDTH = 1.0  # capm.1
CAPM_SPACE = 0.84  # capm.2a
CAPM_BOTTOM_PLATE_SPACE = 1.2  # capm.2b: met3 bottom plates of two capacitors
CAPM_MET3_ENCLOSURE = 0.14  # capm.3
CAPM_VIA3_ENCLOSURE = 0.14  # capm.4
CAPM_VIA3_SPACE = 0.14  # capm.5
CAPM_VIA2_SPACE = 0.14  # capm.8
# capm.11 asks 0.5 um from capm to unrelated met3, but Magic's full rules
# check capm.2b as 1.34 um from capm to any met3 that does not surround it.
CAPM_UNRELATED_MET3_SPACE = 1.34  # capm.11 with capm.2b, as Magic checks it

# Smallest and largest unit that the kit's cap_mim_m3_1 device takes. capm.1
# alone would allow 1 um, but the kit's device generator and its model are
# given for 2 um to 30 um on a side.
MIM_MIN_SIDE = 2.0
MIM_MAX_SIDE = 30.0

# cap_mim_m3_1 at the nominal corner, from the kit's model: the capacitance
# is CA * (w + DW) * (l + DW) with w and l in um.
MIM_CA_FF_PER_UM2 = 2.0  # sw_cap_mim_ca, parameters_cap_nom
MIM_DW_UM = 0.15  # sw_cap_mim_dw, parameters_cap_nom
MIM_MISMATCH_UM = 4.7e-3  # sw_mm_cmim: sigma(C)/C = sw_mm_cmim / sqrt(area in um2)

MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"


def snap(value):
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)
