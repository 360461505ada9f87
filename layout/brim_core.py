# ============================================================================
# brim_core.py       common-centroid layout of the Brim core
# ============================================================================

import os
import sys

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# One entry per sized kit device. The long bias resistors are drawn as
# serial segments whose lengths add up to the schematic's l, and their extra
# heads raise R2 and the nulling resistor by 0.4 % at typical. The replica's
# emitter resistor (2.862 um in the schematic) is off the 5 nm grid, so it is
# drawn 2.86 um long.

SERIAL = "Serial"

DEVICES = {
    # key          PCell      parameters
    "npn":        ("npn13G2", {"Nx": 1}),
    "r_base":     ("rppd",    {"w": "1u",    "l": "3.58u"}),
    "r_load_s":   ("rsil",    {"w": "1u",    "l": "40.5u"}),
    "r_load_p":   ("rppd",    {"w": "4u",    "l": "0.84u"}),
    "r_dc":       ("rppd",    {"w": "2u",    "l": "1.27u"}),
    "r_coil":     ("rppd",    {"w": "56u",   "l": "0.5u"}),
    "r_core":     ("rppd",    {"w": "1u",    "l": "10.55u"}),
    "r_zt":       ("rppd",    {"w": "0.5u",  "l": "51.075u",
                               "NumberOfSegments": 4, "SegmentConnection": SERIAL}),
    "r_ztc":      ("rppd",    {"w": "1u",    "l": "38u",
                               "NumberOfSegments": 2, "SegmentConnection": SERIAL}),
    "r_repb":     ("rppd",    {"w": "1u",    "l": "15.3u"}),
    "r_repe":     ("rppd",    {"w": "1u",    "l": "2.86u"}),
    "c_base":     ("cmim",    {"w": "25.4u", "l": "25.4u"}),
    "c_filter":   ("cmim",    {"w": "11.4u", "l": "11.4u"}),
    "c_ret":      ("cmim",    {"w": "21.5u", "l": "21.5u"}),
    "c_sq":       ("cmim",    {"w": "18u",   "l": "18u"}),
    "c_zt":       ("cmim",    {"w": "34u",   "l": "34u"}),
    "c_vb":       ("cmim",    {"w": "28u",   "l": "28u"}),
    "p_8":        ("pmos",    {"w": "8u",    "l": "2u", "ng": 1}),
    "p_8u2":      ("pmos",    {"w": "8.2u",  "l": "2u", "ng": 1}),
    "p_4":        ("pmos",    {"w": "4u",    "l": "2u", "ng": 1}),
    "p_3":        ("pmos",    {"w": "3u",    "l": "2u", "ng": 1}),
    "p_1u6":      ("pmos",    {"w": "1.6u",  "l": "2u", "ng": 1}),
    "p_1u25":     ("pmos",    {"w": "1.25u", "l": "2u", "ng": 1}),
    "p_0u86":     ("pmos",    {"w": "0.86u", "l": "2u", "ng": 1}),
    "p_2_l1":     ("pmos",    {"w": "2u",    "l": "1u", "ng": 1}),
    "p_4_l1":     ("pmos",    {"w": "4u",    "l": "1u", "ng": 1}),
    "n_20":       ("nmos",    {"w": "20u",   "l": "2u", "ng": 1}),
    "n_10":       ("nmos",    {"w": "10u",   "l": "2u", "ng": 1}),
    "n_5":        ("nmos",    {"w": "5u",    "l": "2u", "ng": 1}),
    "n_2":        ("nmos",    {"w": "2u",    "l": "2u", "ng": 1}),
    "hvn_kick":   ("nmosHV",  {"w": "1u",    "l": "0.5u", "ng": 1}),
    "hvn_sense":  ("nmosHV",  {"w": "10u",   "l": "0.5u", "ng": 1}),
    "hvn_vsense": ("nmosHV",  {"w": "1u",    "l": "1u", "ng": 1}),
    "hvp_weak":   ("pmosHV",  {"w": "0.3u",  "l": "20u", "ng": 1}),
    "hvp_8":      ("pmosHV",  {"w": "8u",    "l": "0.5u", "ng": 1}),
    "ptap":       ("ptap1",   {}),
    "ntap":       ("ntap1",   {"w": "1u",    "l": "1u"}),
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom. Each entry is an instance name, a device key and the
# nets on its pins (npn C B E, resistor A B, MIM top bottom, MOS D G S).
# "+N" before an entry leaves N um of extra space. Instance names follow the
# schematic (xdet/xref cells, xbias for ptat2_bias); dummies start with "dum".

DET = {"C": "DET", "E": "RF_E", "base": "xdet_base", "mid": "xdet_C_MID"}
REF = {"C": "REF", "E": "E_REF", "base": "xref_base", "mid": "xref_C_MID"}


def npn(name, cell):
    return (name, "npn", {"C": cell["C"], "B": cell["base"], "E": cell["E"]})


def dummy_npn(name):
    return (name, "npn", {"C": "GND", "B": "GND", "E": "GND"})


def core2(suffix):
    return (f"xbias_xqcore2{suffix}", "npn",
            {"C": "pgate", "B": "nbase", "E": "nemit"})


# Squarer diodes: in each row of nine, every diode's three instances centre
# on the middle slot, and the second row mirrors the first, so each diode's
# centroid is the pair of rows' centre.
SQUARER = {"p": ("xbias_xqptat", "vptat"), "r": ("xbias_xqref", "IREF"),
           "s": ("xbias_xqsquare", "vsq")}
SQUARER_ORDER = "prssprrsp"


def squarer_row(order, first=0):
    used = {key: first for key in SQUARER}
    row = []
    for key in order:
        name, net = SQUARER[key]
        row.append((f"{name}{'abcdef'[used[key]]}", "npn", {"C": net, "B": net, "E": "GND"}))
        used[key] += 1
    return row


ROWS = [
    # reference emitter network
    [("xr_coil_r", "r_coil", {"A": "E_REF", "B": "E_REF2"})],

    # loads, base resistors and DC returns, detector and reference side by side
    [("dum_ls1", "r_load_s", {"A": "GND", "B": "GND"}),
     ("xdet_xr_load_s", "r_load_s", {"A": "VCC", "B": DET["mid"]}),
     ("xref_xr_load_s", "r_load_s", {"A": "VCC", "B": REF["mid"]}),
     ("dum_ls2", "r_load_s", {"A": "GND", "B": "GND"}),
     "+1",
     ("dum_lp1", "r_load_p", {"A": "GND", "B": "GND"}),
     ("xref_xr_load_p", "r_load_p", {"A": REF["mid"], "B": "REF"}),
     ("xdet_xr_load_p", "r_load_p", {"A": DET["mid"], "B": "DET"}),
     ("dum_lp2", "r_load_p", {"A": "GND", "B": "GND"}),
     "+1",
     ("dum_b1", "r_base", {"A": "GND", "B": "GND"}),
     ("xdet_xr_base", "r_base", {"A": "VB", "B": DET["base"]}),
     ("xref_xr_base", "r_base", {"A": "VB", "B": REF["base"]}),
     ("dum_b2", "r_base", {"A": "GND", "B": "GND"}),
     "+1",
     ("dum_dc1", "r_dc", {"A": "GND", "B": "GND"}),
     ("xr_dc_r", "r_dc", {"A": "E_REF2", "B": "GND"}),
     ("xr_dc", "r_dc", {"A": "RF_RET", "B": "GND"}),
     ("dum_dc2", "r_dc", {"A": "GND", "B": "GND"}),
     "+3",
     ("xbias_xrcore", "r_core", {"A": "nemit", "B": "GND"}),
     ("xbias_xrrepb", "r_repb", {"A": "VB", "B": "vrepb"}),
     ("xbias_xrrepe", "r_repe", {"A": "vrepe", "B": "GND"}),
     ("xbias_xrztc", "r_ztc", {"A": "nztc", "B": "vres"}),
     ("xbias_xrzt", "r_zt", {"A": "vres", "B": "GND"})],

    # detector array, lower row
    [dummy_npn("dum_q1"), npn("xdet_xq1", DET), npn("xref_xq1", REF),
     npn("xref_xq2", REF), npn("xdet_xq2", DET), dummy_npn("dum_q2")],

    # PTAT core pair at the centre
    [dummy_npn("dum_q3"), core2("a"), core2("b"), core2("c"), core2("d"),
     ("xbias_xqcore1", "npn", {"C": "nbase", "B": "nbase", "E": "GND"}),
     core2("e"), core2("f"), core2("g"), core2("h"), dummy_npn("dum_q4")],

    # detector array, upper row
    [dummy_npn("dum_q5"), npn("xref_xq3", REF), npn("xdet_xq3", DET),
     npn("xdet_xq4", DET), npn("xref_xq4", REF), dummy_npn("dum_q6")],

    # cell capacitors and CRET
    [("xdet_xc_filter", "c_filter", {"top": "DET", "bottom": "GND"}),
     ("xdet_xc_base", "c_base", {"top": DET["base"], "bottom": "GND"}),
     ("xc_ret", "c_ret", {"top": "RF_RET", "bottom": "GND"}),
     ("xref_xc_base", "c_base", {"top": REF["base"], "bottom": "GND"}),
     ("xref_xc_filter", "c_filter", {"top": "REF", "bottom": "GND"})],

    # translinear diodes in common centroid, six instances each, and VB replica
    [dummy_npn("dum_q7")] + squarer_row(SQUARER_ORDER) + [dummy_npn("dum_q8"), "+4",
     ("xbias_xqrep", "npn", {"C": "vcol", "B": "vrepb", "E": "vrepe"})],
    [dummy_npn("dum_q9")] + squarer_row(SQUARER_ORDER[::-1], 3) + [dummy_npn("dum_q10")],

    # PMOS mirrors
    [("xbias_xmcore1", "p_8", {"D": "nbase", "G": "pgate", "S": "VCC"}),
     ("xbias_xmcore2", "p_8", {"D": "pgate", "G": "pgate", "S": "VCC"}),
     ("xbias_xmptat", "p_8", {"D": "vptat", "G": "pgate", "S": "VCC"}),
     ("xbias_xmsquare", "p_8", {"D": "vsq", "G": "psq", "S": "VCC"}),
     ("xbias_xmtail1", "p_8u2", {"D": "tailc", "G": "psq", "S": "VCC"}),
     ("xbias_xmtail2", "p_8u2", {"D": "tailc", "G": "psq", "S": "VCC"}),
     ("xbias_xmef1", "p_8", {"D": "IEF", "G": "pgate", "S": "VCC"}),
     ("xbias_xmef2", "p_8", {"D": "IEF", "G": "pgate", "S": "VCC"}),
     ("xbias_xmtest", "p_8", {"D": "ITEST", "G": "pgate", "S": "VCC"}),
     ("xbias_xmrep1", "p_8", {"D": "vcol", "G": "pgate", "S": "VCC"}),
     ("xbias_xmrep2", "p_8", {"D": "vcol", "G": "pgate", "S": "VCC"}),
     ("xbias_xmrep3", "p_4", {"D": "vcol", "G": "pgate", "S": "VCC"}),
     "+1",
     ("xbias_xmtailka", "hvp_8", {"D": "ITAIL", "G": "GND", "S": "tailc"}),
     ("xbias_xmtailkb", "hvp_8", {"D": "ITAIL", "G": "GND", "S": "tailc"}),
     ("xbias_xmtailkc", "hvp_8", {"D": "ITAIL", "G": "GND", "S": "tailc"}),
     ("xbias_xmtailkd", "hvp_8", {"D": "ITAIL", "G": "GND", "S": "tailc"}),
     ("xbias_xmztka", "hvp_8", {"D": "ISERVO", "G": "GND", "S": "servoc"}),
     ("xbias_xmztkb", "hvp_8", {"D": "ISERVO", "G": "GND", "S": "servoc"})],

    # PMOS amplifier loads and drivers
    [("xbias_xmbiasp", "p_1u6", {"D": "nbias", "G": "pgate", "S": "VCC"}),
     ("xbias_xmsql1", "p_1u6", {"D": "sqdio", "G": "sqdio", "S": "VCC"}),
     ("xbias_xmsql2", "p_1u6", {"D": "sqone", "G": "sqdio", "S": "VCC"}),
     ("xbias_xmsqy", "p_1u6", {"D": "psq", "G": "sqone", "S": "VCC"}),
     ("xbias_xmztl1", "p_0u86", {"D": "ztmir", "G": "ztmir", "S": "VCC"}),
     ("xbias_xmztl2", "p_0u86", {"D": "pzt", "G": "ztmir", "S": "VCC"}),
     ("xbias_xmztf", "p_3", {"D": "vres", "G": "pzt", "S": "VCC"}),
     ("xbias_xmztc", "p_3", {"D": "servoc", "G": "pzt", "S": "VCC"}),
     ("xbias_xmztp", "p_1u25", {"D": "servoc", "G": "pgate", "S": "VCC"}),
     ("xbias_xmvdiode", "p_2_l1", {"D": "vdrv", "G": "vdrv", "S": "VCC"}),
     ("xbias_xmvdrive", "p_4_l1", {"D": "VB", "G": "vdrv", "S": "VCC"}),
     "+3",
     ("xbias_xmweak", "hvp_weak", {"D": "kick", "G": "GND", "S": "VCC"})],

    # NMOS pairs, tails and start-up
    [("xbias_xmbiasn", "n_2", {"D": "nbias", "G": "nbias", "S": "GND"}),
     ("xbias_xmsqt1", "n_2", {"D": "sqtail1", "G": "nbias", "S": "GND"}),
     ("xbias_xmsqa1", "n_10", {"D": "sqdio", "G": "vptat", "S": "sqtail1"}),
     ("xbias_xmsqa2", "n_10", {"D": "sqone", "G": "IREF", "S": "sqtail1"}),
     ("xbias_xmsqb1", "n_10", {"D": "sqone", "G": "vsq", "S": "sqtail2"}),
     ("xbias_xmsqb2", "n_10", {"D": "sqdio", "G": "vptat", "S": "sqtail2"}),
     ("xbias_xmsqt2", "n_2", {"D": "sqtail2", "G": "nbias", "S": "GND"}),
     ("xbias_xmsqc", "n_20", {"D": "psq", "G": "vptat", "S": "sqcas"}),
     ("xbias_xmsqz", "n_2", {"D": "sqcas", "G": "nbias", "S": "GND"}),
     ("xbias_xmzt1", "n_10", {"D": "pzt", "G": "vptat", "S": "zttail"}),
     ("xbias_xmzt2", "n_10", {"D": "ztmir", "G": "vres", "S": "zttail"}),
     ("xbias_xmztt", "n_2", {"D": "zttail", "G": "nbias", "S": "GND"}),
     ("xbias_xmvsink", "n_5", {"D": "VB", "G": "nbias", "S": "GND"}),
     "+3",
     ("xbias_xmkick", "hvn_kick", {"D": "pgate", "G": "kick", "S": "GND"}),
     ("xbias_xmsense", "hvn_sense", {"D": "kick", "G": "nbase", "S": "GND"}),
     ("xbias_xmvsense", "hvn_vsense", {"D": "vdrv", "G": "vcol", "S": "GND"})],

    # bias compensation capacitors
    [("xbias_xcsq", "c_sq", {"top": "sqone", "bottom": "psq"}),
     ("xbias_xczt", "c_zt", {"top": "pzt", "bottom": "nztc"}),
     ("xbias_xcvb", "c_vb", {"top": "vcol", "bottom": "VB"})],
]

PORTS = ["VCC", "GND", "RF_E", "RF_RET", "IREF", "DET", "REF",
         "ITAIL", "IEF", "ITEST", "ISERVO"]

# Nets joined by a short local spine over the array rather than at the edge
LOCAL_SPINES = {
    # net          side      slot
    "RF_E":       ("centre", 0),
    "xdet_base":  ("left",   0),
    "DET":        ("left",   1),
    "xref_base":  ("right",  0),
    "REF":        ("right",  1),
    "E_REF":      ("right",  2),
}

# The three npn rows are centred on each other; the other rows start at the
# spine band, so that wires from the band stay short.
ARRAY_ROWS = (2, 3, 4)
CELL_NETS = ("RF_RET", "VB")

# The cell capacitors face down into the channel over the array, so that
# the bases and CRET reach their bypass and ground over a few microns.
DOWN_ROWS = (5,)
DOWN_REACH = 2.2
ARRAY_INSET = 4.0      # room for the array's own spines on its left

# Emitter nets carry the 77 GHz input; their tracks get extra space, because
# every femtofarad on RF_E detunes the input match.
QUIET_NETS = ("RF_E", "E_REF")
QUIET_SPACE = 2.0

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL, THICKOX = (125, 0), (126, 0), (31, 0), (44, 0)
LABEL = {METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}

GAP = 1.5              # between devices in a row
NPN_GAP = 0.45         # npn outlines, above the pSD space
ROW_CLEARANCE = 1.0    # device edge to channel
TRACK_WIDTH = 0.3
POWER_WIDTH = 0.8
TRACK_SPACE = 0.4
STUB_WIDTH = 0.2
SPINE_WIDTH = 0.6
SPINE_PITCH = 1.4
POWER_NETS = ("VCC", "GND")
TAP_REACH = 14.0       # MOS row length between taps


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def um(value):
    return float(value.rstrip("u"))


def snap(value, grid=0.01):
    return round(value / grid) * grid


placements = []


class Drawing:
    def __init__(self, gdstk, cell):
        self.gdstk = gdstk
        self.cell = cell
        self.owned = {METAL3: [], METAL4: [], METAL5: []}

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        self.cell.add(self.gdstk.rectangle((x0, y0), (x1, y1),
                                           layer=layer[0], datatype=layer[1]))
        if net is not None and layer in self.owned:
            self.owned[layer].append((x0, y0, x1, y1, net))

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def stack_m1_m3(self, x, y, net):
        self.square(METAL1, x, y, 0.31)
        self.square(VIA1, x, y, 0.19)
        self.box(METAL2, x - 0.235, y - 0.155, x + 0.235, y + 0.155)
        self.square(VIA2, x, y, 0.19)

    def stub(self, layer, x, y0, y1, width, net):
        self.box(layer, x - width / 2, y0, x + width / 2, y1, net)

    def label(self, layer, text, x, y):
        number, texttype = LABEL[layer]
        self.cell.add(self.gdstk.Label(text, (x, y), layer=number, texttype=texttype))

    def check_spacing(self):
        # Route shapes of different nets must keep the metal space. The kit
        # cells are not in this list; DRC and LVS judge those.
        for layer, shapes in self.owned.items():
            space = 0.21 if layer != METAL5 else 0.24
            shapes = sorted(shapes)
            for index, (ax0, ay0, ax1, ay1, anet) in enumerate(shapes):
                for bx0, by0, bx1, by1, bnet in shapes[index + 1:]:
                    if bx0 >= ax1 + space:
                        break
                    if anet == bnet:
                        continue
                    if by0 < ay1 + space and ay0 < by1 + space:
                        raise SystemExit(f"error: {anet} and {bnet} too close on "
                                         f"{layer} near ({ax0:.2f}, {ay0:.2f})")


# ----------------------------------------------------------------------------
# Pins of each device, in the device's own coordinates
# ----------------------------------------------------------------------------
# Each pin is (x, y, kind): "m1" and "m2" pins get a stack to Metal3 and a
# Metal3 stub, "m5" pins a Metal5 stub. Extra shapes that a pin needs
# (gate contacts, jogs, MIM top-plate vias) are drawn by decorate().

def device_pins(key, down=False):
    pcell, params = DEVICES[key]
    if pcell == "npn13G2":
        return {"C": (-0.85, 1.15, "m1"), "E": (0.0, 0.0, "m2"), "B": (0.85, -1.16, "m1")}
    if pcell in ("rppd", "rsil"):
        width, length = um(params["w"]), um(params["l"])
        head = 0.28 if pcell == "rppd" else 0.2
        segments = params.get("NumberOfSegments", 1)
        if segments > 1:
            return {"A": (width / 2, -head, "m1"),
                    "B": ((segments - 1) * 2 + width / 2, -head, "m1")}
        if width < 1.5:
            return {"A": (-0.5, -head, "m1"), "B": (width / 2, length + head, "m1")}
        return {"A": (0.3, -head, "m1"), "B": (width - 0.3, length + head, "m1")}
    if pcell == "cmim":
        side = um(params["w"])
        if down:
            return {"top": (side - 1.2, -1.2, "m5"), "bottom": (1.0, -0.3, "m5")}
        return {"top": (side - 1.2, side + 1.2, "m5"), "bottom": (1.0, side + 0.3, "m5")}
    if pcell in ("nmos", "pmos", "nmosHV", "pmosHV"):
        width, length = um(params["w"]), um(params["l"])
        return {"S": (0.15, width / 2, "m1"),
                "D": (length + 0.53, width / 2, "m1"),
                "G": (0.34 + length / 2, width + 0.44, "m1")}
    if pcell == "ptap1":
        return {"T": (0.39, 0.39, "m1")}
    if pcell == "ntap1":
        return {"T": (0.5, 0.5, "m1")}
    raise SystemExit(f"error: no pin model for {pcell}")


def decorate(draw, key, x, y, down=False):
    pcell, params = DEVICES[key]
    if pcell in ("rppd", "rsil"):
        width = um(params["w"])
        head = 0.28 if pcell == "rppd" else 0.2
        if params.get("NumberOfSegments", 1) == 1 and width < 1.5:
            draw.box(METAL1, x - 0.655, y - head - 0.15, x + 0.3, y - head + 0.15)
    elif pcell == "cmim":
        side = um(params["w"])
        if down:
            cx, cy = x + side - 1.2, y - 1.2
            draw.box(TOPMETAL1, cx - 0.82, y + 2.0, cx + 0.82, cy - 0.63)
        else:
            cx, cy = x + side - 1.2, y + side + 1.2
            draw.box(TOPMETAL1, cx - 0.82, y + side - 2.0, cx + 0.82, cy + 0.63)
        draw.square(TOPVIA1, cx, cy, 0.42)
        draw.square(METAL5, cx, cy, 0.62)
    elif pcell in ("nmos", "pmos", "nmosHV", "pmosHV"):
        width, length = um(params["w"]), um(params["l"])
        gx = x + 0.34 + length / 2
        draw.box(GATPOLY, x + 0.34, y + width + 0.1, x + 0.34 + length, y + width + 0.6)
        draw.square(CONT, gx, y + width + 0.44, 0.16)
        if pcell.endswith("HV"):
            draw.box(THICKOX, x - 0.27, y - 0.52, x + length + 0.95, y + width + 1.12)


def pin_top(key):
    pcell, params = DEVICES[key]
    if pcell == "cmim":
        return um(params["w"]) + 1.85
    if pcell in ("nmos", "pmos", "nmosHV", "pmosHV"):
        return um(params["w"]) + 1.12
    return None


# ----------------------------------------------------------------------------
# Placement, channels and spines
# ----------------------------------------------------------------------------

def build(device_folder, out_path):
    import gdstk

    library = gdstk.Library("brim_core", unit=1e-6, precision=1e-9)
    masters = {}
    for key in DEVICES:
        source = gdstk.read_gds(os.path.join(device_folder, f"{key}.gds"))
        master = [c for c in source.top_level() if c.name == key][0]
        if key == "ntap":
            # The deck grows nBuLay under wide NWell by itself; the tap's own
            # square then leaves slivers under 1 um (NBL.a) in a row's well.
            for polygon in [p for p in master.polygons if p.layer == 32]:
                master.remove(polygon)
        library.add(master)
        masters[key] = master

    top = gdstk.Cell("brim_core")
    library.add(top)
    draw = Drawing(gdstk, top)

    net_spines = spine_nets()
    band = len(net_spines) * SPINE_PITCH + 2.0
    spine_x = {net: 1.0 + index * SPINE_PITCH for index, net in enumerate(net_spines)}

    widths = [sum(row_widths(row, masters)) for row in ROWS]
    array_width = max(widths[index] for index in ARRAY_ROWS)

    y = 0.0
    tracks = {}                          # net -> list of (y, channel, width)
    channel_pins = [[] for _ in ROWS]    # per channel: (net, x, y, kind, down)
    for row_index, row in enumerate(ROWS):
        if row_index in DOWN_ROWS:
            continue
        pins, top_edge, wells = place_row(draw, top, masters, row,
                                          row_start(row_index, band, widths, array_width), y)
        draw_well(draw, wells)
        pins = [pin + (False,) for pin in pins]

        # tracks of this row's channel, emitters first, then power; a row
        # that faces down shares the channel below it
        partner = row_index + 1 if row_index + 1 in DOWN_ROWS else None
        nets = {pin[0] for pin in pins}
        if partner is not None:
            nets |= {net for _, (_, _, pin_nets) in entries(ROWS[partner])
                     for net in pin_nets.values()}
        levels = []
        ty = snap(top_edge + ROW_CLEARANCE)
        previous = 0.0
        previous_net = None
        for net in sorted(nets, key=lambda n: (n not in QUIET_NETS, n not in POWER_NETS, n)):
            width = POWER_WIDTH if net in POWER_NETS else TRACK_WIDTH
            space = QUIET_SPACE if {net, previous_net} & set(QUIET_NETS) else TRACK_SPACE
            ty += (previous / 2 + space + width / 2) if previous else width / 2
            previous, previous_net = width, net
            levels.append((net, ty, width))
            tracks.setdefault(net, []).append((ty, row_index, width))
        y = snap(ty + previous / 2 + ROW_CLEARANCE + 0.5)

        if partner is not None:
            partner_pins, partner_top, _ = place_row(
                draw, top, masters, ROWS[partner],
                row_start(partner, band, widths, array_width), y + DOWN_REACH,
                taps=False, down=True)
            pins += [pin + (True,) for pin in partner_pins]
            y = snap(partner_top + ROW_CLEARANCE + 0.5)
        channel_pins[row_index] = pins

        for net, ty, width in levels:
            net_pins = [pin for pin in pins if pin[0] == net]
            xs = [pin[1] for pin in net_pins]
            if net in net_spines:
                xs.append(spine_x[net] - SPINE_WIDTH / 2)
            draw.box(METAL4, min(xs) - 0.3, ty - width / 2, max(xs) + 0.3,
                     ty + width / 2, net)
            for _, px, py, kind, down in net_pins:
                if kind == "m5":
                    end_y = ty - 0.3 if down else ty + 0.3
                    draw.stub(METAL5, px, py, end_y, 0.6, net)
                    draw.square(VIA4, px, ty, 0.19)
                else:
                    draw.stub(METAL3, px, py - 0.15, ty + 0.15, STUB_WIDTH, net)
                    draw.square(VIA3, px, ty, 0.19)

    # spines
    for net, x in spine_x.items():
        ys = [t[0] for t in tracks[net]]
        draw.stub(METAL5, x, min(ys) - 0.3, max(ys) + 0.3, SPINE_WIDTH, net)
        for ty, _, _ in tracks[net]:
            draw.square(VIA4, x, ty, 0.19)

    # local spines over the array
    array_xs = [pin[1] for index in ARRAY_ROWS for pin in channel_pins[index]]
    for net, (side, slot) in LOCAL_SPINES.items():
        levels = tracks[net]
        xs = [pin[1] for index in ARRAY_ROWS for pin in channel_pins[index]
              if pin[0] == net]
        if side == "centre":
            x = snap((min(xs) + max(xs)) / 2)
        elif side == "left":
            x = snap(min(array_xs) - 1.6 - slot * SPINE_PITCH)
        else:
            x = snap(max(array_xs) + 1.6 + slot * SPINE_PITCH)
        ys = [t[0] for t in levels]
        draw.stub(METAL5, x, min(ys) - 0.3, max(ys) + 0.3, SPINE_WIDTH, net)
        for ty, row_index, width in levels:
            here = [p[1] for p in channel_pins[row_index] if p[0] == net]
            draw.box(METAL4, min(x, min(here)) - 0.3, ty - width / 2,
                     max(x, max(here)) + 0.3, ty + width / 2, net)
            draw.square(VIA4, x, ty, 0.19)

    # port labels on each port's spine or first track
    for port in PORTS:
        if port in spine_x:
            ty = tracks[port][0][0]
            draw.label(METAL5, port, spine_x[port], ty)
        else:
            ty, row_index, _ = tracks[port][0]
            px = [p[1] for p in channel_pins[row_index] if p[0] == port][0]
            draw.label(METAL4, port, px, ty)

    draw.check_spacing()
    os.makedirs(os.path.dirname(out_path), exist_ok=True)
    library.write_gds(out_path)
    with open(os.path.splitext(out_path)[0] + ".place", "w") as listing:
        listing.write("\n".join(placements) + "\n")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"brim_core: {x1 - x0:.1f} um x {y1 - y0:.1f} um, "
          f"{(x1 - x0) * (y1 - y0):.0f} um2")


def entries(row):
    gap = 0.0
    for entry in row:
        if isinstance(entry, str):
            gap += float(entry[1:])
            continue
        yield gap, entry
        gap = 0.0


def device_gap(key):
    return NPN_GAP if DEVICES[key][0] == "npn13G2" else GAP


def mos_row(row):
    return any(DEVICES[key][0] in ("nmos", "pmos", "nmosHV", "pmosHV")
               for _, (_, key, _) in entries(row))


def row_widths(row, masters):
    out = [2.0 + 2 * GAP]
    since_tap = 0.0
    for gap, (_, key, _) in entries(row):
        (x0, _), (x1, _) = masters[key].bounding_box()
        if mos_row(row) and since_tap + gap + x1 - x0 > TAP_REACH:
            out.append(1.5 + GAP)
            since_tap = 0.0
        out.append(gap + (x1 - x0) + device_gap(key))
        since_tap += gap + x1 - x0 + GAP
    out.append(2.0 + 2 * GAP)
    return out


def row_start(row_index, band, widths, array_width):
    if row_index in ARRAY_ROWS:
        return snap(band + ARRAY_INSET + (array_width - widths[row_index]) / 2)
    return band


def draw_well(draw, wells):
    if wells:
        draw.box(NWELL, min(w[0] for w in wells), min(w[1] for w in wells),
                 max(w[2] for w in wells), max(w[3] for w in wells))


def place_row(draw, top, masters, row, start, y, taps=True, down=False):
    import gdstk

    pcells = {DEVICES[key][0] for _, (_, key, _) in entries(row)}
    wells = []
    pins = []
    tops = []
    plates = []

    # substrate or well tap at each end
    tap = "ntap" if pcells & {"pmos", "pmosHV"} else "ptap"
    tap_net = "VCC" if tap == "ntap" else "GND"

    # Latch-up rules want a tie within 20 um of every MOS diffusion, so MOS
    # rows get a tap after every few devices.
    items = [(0.0, ("tap_left", tap, {"T": tap_net}))] if taps else []
    since_tap = 0.0
    for gap, entry in entries(row):
        (bx0, _), (bx1, _) = masters[entry[1]].bounding_box()
        if mos_row(row) and since_tap + gap + bx1 - bx0 > TAP_REACH:
            items.append((0.0, (f"tap_{len(items)}", tap, {"T": tap_net})))
            since_tap = 0.0
        items.append((gap, entry))
        since_tap += gap + bx1 - bx0 + GAP
    if taps:
        items.append((0.0, ("tap_right", tap, {"T": tap_net})))

    x = start
    for gap, (name, key, nets) in items:
        master = masters[key]
        (bx0, by0), (bx1, by1) = master.bounding_box()
        x += gap
        ox, oy = snap(x - bx0), snap(y - by0)
        placements.append(f"{name:24s} {key:12s} {ox:9.3f} {oy:9.3f} "
                          f"{ox + bx0:9.3f} {oy + by0:9.3f} {ox + bx1:9.3f} {oy + by1:9.3f}")
        top.add(gdstk.Reference(master, (ox, oy)))
        decorate(draw, key, ox, oy, down)
        if DEVICES[key][0] == "cmim" and nets["bottom"] == "GND":
            plates.append((ox + bx0, oy + by0, ox + bx1, oy + by1))
        for pin, (px, py, kind) in device_pins(key, down).items():
            net = nets[pin]
            if kind == "m1":
                draw.stack_m1_m3(ox + px, oy + py, net)
            elif kind == "m2":
                draw.square(VIA2, ox + px, oy + py, 0.19)
            pins.append((net, ox + px, oy + py, kind))
        extra = pin_top(key)
        tops.append(oy + (extra if extra is not None else by1))
        tops.append(oy + by1)
        for polygon in master.polygons:
            if (polygon.layer, polygon.datatype) == NWELL:
                (wx0, wy0), (wx1, wy1) = polygon.bounding_box()
                wells.append((ox + wx0, oy + wy0, ox + wx1, oy + wy1))
        x += (bx1 - bx0) + device_gap(key)

    # grounded bottom plates side by side are strapped into one plane
    for left, right in zip(plates, plates[1:]):
        if right[0] - left[2] < 3 * GAP:
            draw.box(METAL5, left[2] - 0.5, y + 1.0, right[0] + 0.5,
                     y + min(left[3], right[3]) - y - 1.0, "GND")
    return pins, max(tops), wells


def spine_nets():
    rows_of = {}
    for index, row in enumerate(ROWS):
        for _, (_, key, nets) in entries(row):
            for net in nets.values():
                rows_of.setdefault(net, set()).add(index)
    for net in ("VCC", "GND"):
        rows_of.setdefault(net, set()).update(range(len(ROWS)))
    # the cell's signal nets take the spines nearest the devices
    nets = [net for net, rows in rows_of.items()
            if len(rows) > 1 and net not in LOCAL_SPINES]
    return sorted(nets, key=lambda net: (net in CELL_NETS, net))


def main():
    device_folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices"
    out_path = sys.argv[2] if len(sys.argv) > 2 else "build/gds/brim_core.gds"
    build(device_folder, out_path)


if __name__ == "__main__":
    main()
