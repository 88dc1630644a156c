#!/usr/bin/env python3
"""Comparator core layout."""

import sys
from pathlib import Path

import klayout.db as db

# Device sizes: name, W (um), L (um), fingers
SIZES = {
    "xpreamp.xmin": (3.0, 0.45, 4),
    "xpreamp.xmtail_clk": (2.0, 0.15, 1),
    "xpreamp.xmtail_runp": (2.0, 0.15, 1),
    "xpreamp.xmtail_runn": (2.0, 0.15, 1),
    "xpreamp.xmtail_rst": (0.42, 0.15, 1),
    "xpreamp.xmclk_p": (0.5, 0.15, 1),
    "xpreamp.xmclk_n": (0.42, 0.15, 1),
    "xpreamp.xmclkd_p": (1.0, 0.15, 1),
    "xpreamp.xmclkd_n": (0.5, 0.15, 1),
    "xpreamp.xmrunp_p": (0.5, 0.15, 1),
    "xpreamp.xmrunp_n": (0.7, 0.15, 1),
    "xpreamp.xmrunn_p": (0.5, 0.15, 1),
    "xpreamp.xmrunn_n": (0.7, 0.15, 1),
    "xpreamp.xmpre_p": (0.42, 0.15, 1),
    "xpreamp.xmpre_n": (0.42, 0.15, 1),
    "xlatch.xmclk_p": (0.5, 0.15, 1),
    "xlatch.xmclk_n": (0.42, 0.15, 1),
    "xlatch.xmin_p": (2.0, 0.5, 1),
    "xlatch.xmin_n": (2.0, 0.5, 1),
    "xlatch.xmcp_p": (1.0, 0.35, 1),
    "xlatch.xmcp_n": (1.0, 0.35, 1),
    "xlatch.xmcn_p": (0.5, 0.15, 1),
    "xlatch.xmcn_n": (0.5, 0.15, 1),
    "xlatch.xmrst_p": (0.42, 0.15, 1),
    "xlatch.xmrst_n": (0.42, 0.15, 1),
    "xlatch.xmrstdip_p": (0.42, 0.15, 1),
    "xlatch.xmrstdip_n": (0.42, 0.15, 1),
    "xsr.xmq_p1": (0.6, 0.15, 1),
    "xsr.xmq_p2": (0.42, 0.15, 1),
    "xsr.xmq_n1": (0.6, 0.15, 1),
    "xsr.xmq_n2": (0.6, 0.15, 1),
    "xsr.xmqb_p1": (0.6, 0.15, 1),
    "xsr.xmqb_p2": (0.42, 0.15, 1),
    "xsr.xmqb_n1": (0.6, 0.15, 1),
    "xsr.xmqb_n2": (0.6, 0.15, 1),
    "xmclk1_p": (0.5, 0.15, 1),
    "xmclk1_n": (0.42, 0.15, 1),
    "xmclk2_p": (1.0, 0.15, 1),
    "xmclk2_n": (0.5, 0.15, 1),
}
CTAIL = (7.0, 7.0)  # cap_mim_m3_1 W, L
LVT = {"xpreamp.xmin", "xlatch.xmin_p", "xlatch.xmin_n", "xlatch.xmcp_p", "xlatch.xmcp_n",
       "xlatch.xmcn_p", "xlatch.xmcn_n"}

# Only the quad has more than one finger, and its pattern is fixed at four a side.
assert SIZES["xpreamp.xmin"][2] == 4, "the quad is drawn with four fingers a side"
assert all(size[2] == 1 for name, size in SIZES.items() if name != "xpreamp.xmin"), "one finger per device"

# Layers
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LABEL = {M1: (68, 5), M2: (69, 5)}

# Grid: one pin column every PITCH, one routing track every TRACK
PITCH = 0.46
TRACK = 0.40
WIRE = 0.14         # metal1 track and metal2 column width between vias
VIA_END = 0.13      # half the 0.26 side of a via1 landing
PAD_GATE = 0.33     # poly contact centre beyond the diffusion edge, 0.235 clear of p+ diffusion
PAD_ZONE = 0.505    # outer edge of a gate's metal1 pad beyond the diffusion edge
MARGIN = 0.30       # from a row's last metal to a channel's first track centre
RAIL_GAP = 0.40     # diffusion to supply tap
RAIL = 0.41         # tap strip height

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("glosar_comparator")
shapes = {}


def box(layer, x0, y0, x1, y1):
    """Add a rectangle in um."""
    if layer not in shapes:
        shapes[layer] = db.Region()
    shapes[layer].insert(db.Box(round(min(x0, x1) * 1000), round(min(y0, y1) * 1000),
                                round(max(x0, x1) * 1000), round(max(y0, y1) * 1000)))


def square(layer, x, y, size):
    x, y = round(x * 200) / 200, round(y * 200) / 200
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, text):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def via1_stack(x, y):
    """Licon-free stack from li1 to metal2 at one point."""
    square(MCON, x, y, 0.17)
    box(M1, x - 0.145, y - 0.175, x + 0.145, y + 0.175)
    square(VIA1, x, y, 0.15)


def contacts(x, y0, y1):
    """Centres of a column of 0.17 contacts between y0 and y1, at 0.34 pitch."""
    count = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-9) + 1)
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    return [first + i * 0.34 for i in range(count)]


# Pins: (net, x, y_via, direction +1 up or -1 down), collected per channel
pins = []
wires = []          # (net, x, y0, y1, via heights) metal2 columns
row_extent = []     # x extents of every row


def strip(row, k0, nets, gates, far=(), jog=None):
    """Draw one diffusion strip: nets alternate diffusion, gate, diffusion; gates name each device.

    far lists the diffusion columns that leave away from the gate contacts, and jog moves a
    column's via sideways by whole columns, onto a free gate column."""
    jog = jog or {}
    side = row["side"]
    edge = row["edge"]
    x0 = k0 * PITCH - 0.145
    x1 = (k0 + len(nets) - 1) * PITCH + 0.145
    row_extent.append((x0, x1))

    # Draw the diffusion under each gate, as wide as that device, aligned on the gate contact side
    implant = NSDM if row["type"] == "n" else PSDM
    for index, gate in enumerate(gates):
        low = (k0 + 2 * index) * PITCH - 0.145
        high = (k0 + 2 * index + 2) * PITCH + 0.145
        far_edge = edge - side * SIZES[gate][0]
        box(DIFF, low, edge, high, far_edge)
        box(implant, low - 0.125, edge + side * 0.125, high + 0.125, far_edge - side * 0.125)

    # Draw the gates with their poly contacts on the pad side
    for index, gate in enumerate(gates):
        column = k0 + 2 * index + 1
        net = nets[2 * index + 1]
        x = column * PITCH
        length = SIZES[gate][1]
        far_edge = edge - side * SIZES[gate][0]
        assert length <= 2 * (PITCH - 0.085 - 0.055), "gate too long for the pin pitch"
        pad_y = edge + side * PAD_GATE
        box(POLY, x - length / 2, far_edge - side * 0.13, x + length / 2, pad_y)
        pad_width = max(length, 0.27)
        box(POLY, x - pad_width / 2, pad_y - 0.165, x + pad_width / 2, pad_y + 0.165)
        square(LICON, x, pad_y, 0.17)
        square(NPC, x, pad_y, 0.37)
        box(LI, x - 0.085, pad_y - 0.175, x + 0.085, pad_y + 0.175)
        via1_stack(x, pad_y)
        pins.append((net, x, pad_y, side, row["name"]))
        if gate in LVT:
            box(LVTN, x - PITCH - 0.325, edge + side * 0.18, x + PITCH + 0.325, far_edge - side * 0.18)

    # Contact the source and drain columns
    for index in range(0, len(nets), 2):
        net = nets[index]
        if net is None:
            continue
        x = (k0 + index) * PITCH
        width = max(SIZES[gates[g]][0] for g in (index // 2 - 1, index // 2) if 0 <= g < len(gates))
        far_edge = edge - side * width
        centres = contacts(x, min(edge, far_edge) + 0.06, max(edge, far_edge) - 0.06)
        for y in centres:
            square(LICON, x, y, 0.17)
        low, high = centres[0] - 0.165, centres[-1] + 0.165
        if net == row["supply"]:
            rail = row["rail"]
            low, high = min(low, rail), max(high, rail)
            box(LI, x - 0.085, low, x + 0.085, high)
            continue
        box(LI, x - 0.085, low, x + 0.085, high)
        direction = -side if index in far else side
        y = centres[-1] if direction > 0 else centres[0]
        shift = jog.get(index, 0) * PITCH
        square(MCON, x, y, 0.17)
        box(M1, min(x, x + shift) - 0.145, y - 0.175, max(x, x + shift) + 0.145, y + 0.175)
        square(VIA1, x + shift, y, 0.15)
        pins.append((net, x + shift, y, direction, row["name"]))


def rail_strip(row, x0, x1):
    """Supply tap under a row, with li1, metal1 and via1 to both straps."""
    y = row["rail"]
    box(TAP, x0, y - RAIL / 2, x1, y + RAIL / 2)
    implant = PSDM if row["type"] == "n" else NSDM
    box(implant, x0 - 0.125, y - RAIL / 2 - 0.125, x1 + 0.125, y + RAIL / 2 + 0.125)
    if row["type"] == "p":
        box(NWELL, x0 - 0.18, row["edge"] + row["side"] * 0.18, x1 + 0.18, y - row["side"] * (RAIL / 2 + 0.18))
    box(LI, x0 + 0.035, y - 0.17, x1 - 0.035, y + 0.17)
    k = int(x0 / PITCH) + 1
    while k * PITCH + 0.205 < x1:
        square(LICON, k * PITCH, y, 0.17)
        square(MCON, k * PITCH, y, 0.17)
        k += 1
    rails.append((row["supply"], y))


rails = []


# Rows and channels, from the bottom
W_PAIR = SIZES["xpreamp.xmin"][0]

# Channel tracks from the bottom; "a|b" puts a on the left half and its mirror b on the right
CHANNELS = {
    "c0": ["vss", "inp", "inn"],
    "c1": ["dip", "cs", "din"],
    "c2": ["inp", "inn", "vss"],
    "c3": ["cs", "tail"],
    "c4": ["clkb_l", "clkb_p", "clkd", "s_n|r_n", "dip|din", "vdd:a", "outp", "outn", "vdd:b", "np|nn"],
    "c5": ["s_n", "r_n", "clkb_l", "clkd", "clkb_p", "clkc", "clkn", "clk", "q", "qb"],
}
RING_CHANNELS = ("c0", "c2")

# Shared nets drawn at least this many columns either side of the axis, so both halves see the same wire.
# outp and outn lie between two vdd shields: a clock beside only one of them kicked it at every edge.
SYMMETRIC = {"cs": 12, "tail": 10, "clkd": 13, "vdd:a": 19, "vdd:b": 19, "clkb_l": 13}

# outp and outn cross the axis on two tracks. Each of their columns is drawn to the farther of the
# two, so both nets get the same metal whichever track they land on.
CROSS = {("c4", "outp"): "outn", ("c4", "outn"): "outp"}

NETS = {"q": "cmp", "qb": "cmpb"}
MIRROR = {"dip": "din", "outp": "outn", "np": "nn", "s_n": "r_n", "inp": "inn", "q": "qb"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})
track_y = {}


def channel(name, bottom):
    """Place a channel's tracks from its bottom edge and return its top edge."""
    for index, entry in enumerate(CHANNELS[name]):
        for net in entry.split("|"):
            track_y[(name, net)] = bottom + MARGIN + index * TRACK
    return bottom + 2 * MARGIN + (len(CHANNELS[name]) - 1) * TRACK


def mirrored(items):
    """Left-half strips and their mirror images on the right, with p and n swapped."""
    result = []
    for k0, nets, gates, *rest in items:
        far = rest[0] if rest else ()
        count = len(nets)
        right_nets = [MIRROR.get(net, net) for net in reversed(nets)]
        right_gates = [gate.replace("runp", "runn") if "runp" in gate else gate[:-2] + "_n"
                       for gate in reversed(gates)]
        result.append((k0, nets, gates, far))
        result.append((-(k0 + count - 1), right_nets, right_gates, tuple(count - 1 - i for i in far)))
    return result


def widest(row_strips):
    return max(SIZES[gates[0]][0] for _, _, gates, *_ in row_strips)


# Input pair: ABBA over BAAB. The pair is the same turned half a turn with p and n swapped,
# so each row's middle drain climbs one column aside, to the left in one row and to the right in the other.
PAIR_LOW = ["dip", "inp", "cs", "inn", "din", "inn", "cs", "inp", "dip"]
PAIR_HIGH = ["din", "inn", "cs", "inp", "dip", "inp", "cs", "inn", "din"]
PAIR_GATES = ["xpreamp.xmin"] * 4
PAIR_K = -4
RING_K = 13.5

# Each row ends in a dummy on its own diffusion, 0.28 um away, with gate, source and drain on vss.
# A dummy sharing the end drain could not have all three ends on one net, and LVS drops only those.
DUMMY = ["vss", "vss", "vss"]
DUMMY_K = (PAIR_K - 2 - 0.57 / PITCH, -PAIR_K + 0.57 / PITCH)

# Tail and latch n-row, pads up. The reset switch shares the tail switches' diffusion at tail.
ROW2 = mirrored([
    (-8, ["vss", "outn", "outp"], ["xlatch.xmcn_p"]),
    (-14, ["outp", "clkb_l", None, "dip", "vss"], ["xlatch.xmrst_p", "xlatch.xmrstdip_p"]),
    (-18, ["s_n", "outp", "vss"], ["xpreamp.xmrunp_n"]),
]) + [
    (-4, ["cs", "clkd", None, "s_n", None, "r_n", "tail", "clkb_p", "vss"],
     ["xpreamp.xmtail_clk", "xpreamp.xmtail_runp", "xpreamp.xmtail_runn", "xpreamp.xmtail_rst"], (0, 6)),
]

# Latch and precharge p-row, pads down. The latch keeps two columns clear of the feedthroughs
# in the middle, whose nets are not mirror images.
ROW3 = mirrored([
    (-6, ["np", "outn", "outp"], ["xlatch.xmcp_p"]),
    (-10, ["vdd", "dip", "np"], ["xlatch.xmin_p"]),
    (-14, ["vdd", "clkd", "dip"], ["xpreamp.xmpre_p"]),
    (-18, ["s_n", "outp", "vdd"], ["xpreamp.xmrunp_p"]),
])

# Set-reset latch and clock chain n-row, pads up. The inverters that drive the clocks of the
# pre-amplifier and latch sit next to the feedthroughs in the middle.
ROW4 = [
    (-5, ["vss", "clkc", "clkb_l"], ["xlatch.xmclk_n"]),
    (3, ["clkd", "clkb_p", "vss"], ["xpreamp.xmclkd_n"]),
    (7, ["clkb_p", "clkc", "vss"], ["xpreamp.xmclk_n"]),
    (-11, ["vss", "qb", None, "s_n", "q"], ["xsr.xmq_n2", "xsr.xmq_n1"]),
    (11, ["qb", "r_n", None, "q", "vss"], ["xsr.xmqb_n1", "xsr.xmqb_n2"]),
    (-15, ["vss", "clk", "clkn"], ["xmclk1_n"]),
    (-19, ["clkc", "clkn", "vss"], ["xmclk2_n"]),
]

# Set-reset latch and clock chain p-row, pads down
ROW5 = [
    (-5, ["vdd", "clkc", "clkb_l"], ["xlatch.xmclk_p"]),
    (3, ["clkd", "clkb_p", "vdd"], ["xpreamp.xmclkd_p"]),
    (7, ["clkb_p", "clkc", "vdd"], ["xpreamp.xmclk_p"]),
    (-9, ["vdd", "s_n", "q"], ["xsr.xmq_p1"]),
    (-13, ["vdd", "qb", "q"], ["xsr.xmq_p2"]),
    (11, ["qb", "r_n", "vdd"], ["xsr.xmqb_p1"]),
    (15, ["qb", "q", "vdd"], ["xsr.xmqb_p2"]),
    (-17, ["vdd", "clk", "clkn"], ["xmclk1_p"]),
    (-21, ["clkc", "clkn", "vdd"], ["xmclk2_p"]),
]

# Feedthroughs on metal2: net, column, from (channel or edge), to (channel or edge), and the net
# whose track the column starts level with. din starts level with dip, so the two climb alike.
FEEDS = [
    ("inp", -11, "bottom", "c2", None),
    ("inn", 11, "bottom", "c2", None),
    ("dip", -9, "c1", "c4", None),
    ("din", 9, "c1", "c4", "dip"),
    ("cs", -12, "c1", "c3", None),
    ("cs", 12, "c1", "c3", None),
    ("clkb_l", -2, "c5", "c4", None),
    ("s_n", -1, "c4", "c5", None),
    ("clkd", 0, "c5", "c4", None),
    ("r_n", 1, "c4", "c5", None),
    ("clkb_p", 2, "c5", "c4", None),
    ("vdd:a", -19, "c4", "r3", None),
    ("vdd:a", 19, "c4", "r3", None),
    ("clk", -14, "c5", "top", None),
]


def draw_row(row, row_strips):
    for item in row_strips:
        k0, nets, gates = item[0], item[1], item[2]
        far = item[3] if len(item) > 3 else ()
        strip(row, k0, nets, gates, far)


def main(argv):
    output = Path(argv[0]) if argv else Path("build/gds/glosar_comparator.gds")
    cap_w, cap_l = CTAIL

    # Draw the foot of the guard ring, channel c0 and the lower pair row, gates down
    print("drawing the input pair")
    ring_bottom = 0.6
    top_c0 = channel("c0", ring_bottom + 0.24)
    row0 = {"name": "r0", "type": "n", "side": -1, "edge": top_c0 + PAD_ZONE, "supply": None}
    strip(row0, PAIR_K, PAIR_LOW, PAIR_GATES, far=tuple(range(0, 9, 2)), jog={4: 1})
    for k in DUMMY_K:
        strip(row0, k, DUMMY, ["xpreamp.xmin"])

    # Draw channel c1, the upper pair row with its gates up, channel c2 and the ring
    top_c1 = channel("c1", row0["edge"] + W_PAIR + 0.30 - MARGIN)
    row1 = {"name": "r1", "type": "n", "side": 1, "edge": top_c1 - MARGIN + 0.30 + W_PAIR, "supply": None}
    strip(row1, PAIR_K, PAIR_HIGH, PAIR_GATES, far=tuple(range(0, 9, 2)), jog={4: -1})
    for k in DUMMY_K:
        strip(row1, k, DUMMY, ["xpreamp.xmin"])
    top_c2 = channel("c2", row1["edge"] + PAD_ZONE)
    ring_top = top_c2 + 0.24
    ring_x = RING_K * PITCH
    for x0, y0, x1, y1 in ((-ring_x, ring_bottom, ring_x, ring_bottom), (-ring_x, ring_top, ring_x, ring_top),
                           (-ring_x, ring_bottom, -ring_x, ring_top), (ring_x, ring_bottom, ring_x, ring_top)):
        box(TAP, x0 - RAIL / 2, y0 - RAIL / 2, x1 + RAIL / 2, y1 + RAIL / 2)
        box(PSDM, x0 - RAIL / 2 - 0.125, y0 - RAIL / 2 - 0.125, x1 + RAIL / 2 + 0.125, y1 + RAIL / 2 + 0.125)
        box(LI, x0 - 0.17, y0 - 0.17, x1 + 0.17, y1 + 0.17)
        box(M1, x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
    for y in (ring_bottom, ring_top):
        for k in range(-int(RING_K), int(RING_K) + 1):
            square(LICON, k * PITCH, y, 0.17)
            square(MCON, k * PITCH, y, 0.17)
    for x in (-ring_x, ring_x):
        for i in range(1, int((ring_top - ring_bottom) / PITCH)):
            y = ring_bottom + i * PITCH
            square(LICON, x, y, 0.17)
            square(MCON, x, y, 0.17)
    rails.append(("vss", ring_bottom))
    rails.append(("vss", ring_top))

    # Draw channel c3 and the tail and latch n-row
    print("drawing the latch and clock rows")
    top_c3 = channel("c3", ring_top + 0.24)
    row2 = {"name": "r2", "type": "n", "side": 1, "supply": "vss", "rail": top_c3 + 0.24}
    row2["edge"] = row2["rail"] + RAIL / 2 + RAIL_GAP + widest(ROW2)
    draw_row(row2, ROW2)
    x_low = min(x for x, _ in row_extent)
    x_high = max(x for _, x in row_extent)
    rail_strip(row2, x_low, x_high)

    # Draw channel c4 and the latch and precharge p-row
    top_c4 = channel("c4", row2["edge"] + PAD_ZONE)
    row3 = {"name": "r3", "type": "p", "side": -1, "supply": "vdd", "edge": top_c4 + PAD_ZONE}
    row3["rail"] = row3["edge"] + widest(ROW3) + RAIL_GAP + RAIL / 2
    draw_row(row3, ROW3)
    rail_strip(row3, x_low, x_high)

    # Draw the set-reset latch and clock chain rows around channel c5
    row4 = {"name": "r4", "type": "n", "side": 1, "supply": "vss", "rail": row3["rail"] + 1.2}
    row4["edge"] = row4["rail"] + RAIL / 2 + RAIL_GAP + widest(ROW4)
    start = len(row_extent)
    draw_row(row4, ROW4)
    top_c5 = channel("c5", row4["edge"] + PAD_ZONE)
    row5 = {"name": "r5", "type": "p", "side": -1, "supply": "vdd", "edge": top_c5 + PAD_ZONE}
    row5["rail"] = row5["edge"] + widest(ROW5) + RAIL_GAP + RAIL / 2
    draw_row(row5, ROW5)
    x4_low = min(x for x, _ in row_extent[start:])
    x4_high = max(x for _, x in row_extent[start:])
    rail_strip(row4, x4_low, x4_high)
    rail_strip(row5, x4_low, x4_high)
    cell_top = row5["rail"] + 0.8

    # Place Ctail right of the ring, its metal3 bottom plate on vss and its capm top plate on tail
    cap_x0 = ring_x + 1.0
    cap_y0 = ring_bottom
    box(CAPM, cap_x0, cap_y0, cap_x0 + cap_w, cap_y0 + cap_l)
    box(M3, cap_x0 - 0.2, cap_y0 - 0.2, cap_x0 + cap_w + 0.2, cap_y0 + cap_l + 0.2)
    box(M4, cap_x0 + 0.195, cap_y0 + 0.195, cap_x0 + cap_w - 0.195, cap_y0 + cap_l - 0.195)
    nx = int((cap_w - 0.52 - 0.2) / 0.4) + 1
    ny = int((cap_l - 0.52 - 0.2) / 0.4) + 1
    for i in range(nx):
        for j in range(ny):
            x = cap_x0 + cap_w / 2 + (i - (nx - 1) / 2) * 0.4
            y = cap_y0 + cap_l / 2 + (j - (ny - 1) / 2) * 0.4
            square(VIA3, x, y, 0.2)
    assert cap_y0 + cap_l + 0.2 + 0.6 < track_y[("c3", "tail")], "Ctail reaches channel c3"

    # Run the supply straps clear of everything drawn
    x_edge = max(x_high, cap_x0 + cap_w + 0.2, x4_high) + 0.5
    straps = {"vss": x_edge + 0.3, "vdd": x_edge + 1.3}
    for net, x in straps.items():
        for sign in (-1, 1):
            box(M2, sign * x - 0.3, 0, sign * x + 0.3, cell_top)
        label(M2, x if net == "vdd" else -x, cell_top - 0.3, net)
    for net, y in rails:
        reach = straps[net] + 0.3
        box(M1, -reach, y - 0.24, reach, y + 0.24)
        for sign in (-1, 1):
            for dx in (-0.16, 0.16):
                square(VIA1, sign * straps[net] + dx, y, 0.15)

    # Join Ctail's bottom plate to the vss strap and its top plate to its track
    x = straps["vss"]
    box(M3, cap_x0 + cap_w, cap_y0 - 0.2, x + 0.3, cap_y0 + cap_l + 0.2)
    for j in range(int((cap_l - 0.4) / 0.8)):
        square(VIA2, x, cap_y0 + 0.4 + j * 0.8, 0.2)
    xt = cap_x0 + 0.75
    yt = track_y[("c3", "tail")]
    box(M4, xt - 0.25, cap_y0 + cap_l - 0.5, xt + 0.25, yt + 0.25)
    square(VIA3, xt, yt, 0.2)
    square(M3, xt, yt, 0.5)
    square(VIA2, xt, yt, 0.2)
    square(M2, xt, yt, 0.37)
    square(VIA1, xt, yt, 0.15)
    pins.append(("tail", xt, yt, 0, "cap"))

    # Draw metal2 from each pin to its channel track
    print("wiring the channels")
    channel_below = {"r0": "c0", "r1": "c1", "r2": "c3", "r3": "c4", "r4": None, "r5": "c5"}
    channel_above = {"r0": "c1", "r1": "c2", "r2": "c4", "r3": None, "r4": "c5", "r5": None}
    spans = {}
    for net, x, y, direction, row_name in pins:
        if row_name == "cap":
            name = "c3"
        else:
            name = channel_above[row_name] if direction > 0 else channel_below[row_name]
        assert (name, net) in track_y, f"{net} has no track in {name}"
        end = track_y[(name, net)]
        if (name, net) in CROSS:
            other = track_y[(name, CROSS[(name, net)])]
            end = max(end, other) if direction > 0 else min(end, other)
        wires.append((net, x, y, end, (y, track_y[(name, net)])))
        spans.setdefault((name, net), []).append(x)
    edges = {"bottom": 0.0, "top": cell_top, "r3": row3["rail"]}
    for net, k, start, end, level in FEEDS:
        x = k * PITCH
        ends = []
        for place in (start, end):
            if place in edges:
                ends.append(edges[place])
            else:
                ends.append(track_y[(place, net)])
                spans.setdefault((place, net), []).append(x)
        vias = [y for place, y in zip((start, end), ends) if place not in ("bottom", "top")]

        # Tap every channel passed on the way that carries the net
        for (name, other), y in track_y.items():
            if other.split(":")[0] == net.split(":")[0] and min(ends) < y < max(ends):
                spans.setdefault((name, other), []).append(x)
                vias.append(y)
        if level:
            ends[0] = track_y[(start, level)]
        wires.append((net, x, ends[0], ends[1], vias))
        if "r3" in (start, end):
            square(VIA1, x, row3["rail"], 0.15)
        if start in ("bottom", "top") or end in ("bottom", "top"):
            label(M2, x, ends[0] if start in ("bottom", "top") else ends[1], net)
    for net, x, y0, y1, vias in wires:
        box(M2, x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)
        for y in vias:
            box(M2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    # Draw the metal1 tracks, with via1 at each pin
    extents = {}
    for (name, net), xs in spans.items():
        low, high = min(xs) - VIA_END, max(xs) + VIA_END
        if net in SYMMETRIC:
            low = min(low, -SYMMETRIC[net] * PITCH - VIA_END)
            high = max(high, SYMMETRIC[net] * PITCH + VIA_END)
        if net == "vss" and name in RING_CHANNELS:
            low, high = -ring_x, ring_x
        y = track_y[(name, net)]
        box(M1, low, y - WIRE / 2, high, y + WIRE / 2)
        for x in xs:
            square(VIA1, x, y, 0.15)
            box(M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        if net in NETS:
            label(M1, (low + high) / 2, y, NETS[net])
        for (start, stop, other) in extents.get((name, y), []):
            assert stop + 0.14 <= low or high + 0.14 <= start, f"{net} and {other} share a track in {name}"
        extents.setdefault((name, y), []).append((low, high, net))
    check_wires()

    # Merge each layer, closing gaps under the spacing rules of implants and wells
    closing = {NWELL: 0.64, NSDM: 0.19, PSDM: 0.19, LVTN: 0.19, NPC: 0.14}
    for layer, region in shapes.items():
        merged = region.merged()
        if layer in closing:
            grow = round(closing[layer] * 1000)
            merged = merged.sized(grow).sized(-grow)
        top.shapes(layout.layer(*layer)).insert(merged)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    bbox = top.dbbox()
    print(f"wrote {output}: {bbox.width():.2f} x {bbox.height():.2f} um, {len(pins)} pins")


def check_wires():
    """Stop on metal2 columns of two nets closer than the spacing rule."""
    spans = [(net, x, min(y0, y1) - VIA_END, max(y0, y1) + VIA_END) for net, x, y0, y1, _ in wires]
    for i, (net0, x0, low0, high0) in enumerate(spans):
        for net1, x1, low1, high1 in spans[i + 1:]:
            near = abs(x0 - x1) < 0.32 + 0.14 - 1e-6
            if net0 != net1 and near and low1 < high0 + 0.14 - 1e-6 and low0 < high1 + 0.14 - 1e-6:
                sys.exit(f"metal2 of {net0} at x = {x0:.3f} and {net1} at x = {x1:.3f} are too close")


if __name__ == "__main__":
    main(sys.argv[1:])
