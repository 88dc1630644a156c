#!/usr/bin/env python3
"""Comparator core layout."""

import sys
from pathlib import Path

import klayout.db as db

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "glosar_comparator.spice"
PREFIX = {"glosar_preamp": "xpreamp.", "glosar_latch": "xlatch.", "glosar_srlatch": "xsr.", "glosar_comparator": ""}
CAP_BOTTOM = 0.6


def read_schematic(path):
    """Read W, L and finger count of every device, the low-threshold set and Ctail from the schematic."""
    sizes, lvt, ctail, prefix = {}, set(), None, ""
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:1] == [".subckt"]:
            prefix = PREFIX[words[1]]
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if not words or not words[0].startswith("x") or model is None:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        width, length = float(values["w"]), float(values["l"])
        if model.startswith("sky130_fd_pr__cap_mim"):
            ctail = (width, length)
            continue

        # The quad's fingers xmin_p1 to xmin_n4 are one device of the drawing
        name = prefix + words[0]
        if prefix == "xpreamp." and words[0].startswith("xmin_"):
            name = "xpreamp.xmin"
            if name in sizes:
                assert sizes[name][:2] == (width, length), "every finger of the quad must be the same size"
                if words[0].startswith("xmin_p"):
                    sizes[name] = (width, length, sizes[name][2] + 1)
                continue
            fingers = 1 if words[0].startswith("xmin_p") else 0
            sizes[name] = (width, length, fingers)
        else:
            sizes[name] = (width, length, 1)
        if model.endswith("_lvt"):
            lvt.add(name)

    # Dummies match the pair's fingers
    sizes["dummy"] = sizes["xpreamp.xmin"][:2] + (1,)
    lvt.add("dummy")
    return sizes, lvt, ctail


SIZES, LVT, CTAIL = read_schematic(SCHEMATIC)
assert SIZES["xpreamp.xmin"][2] == 4, "the quad is drawn with four fingers a side"
assert CTAIL, "the schematic has no tail capacitor"

# Layers
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LABEL = {M1: (68, 5), M2: (69, 5)}

# Grid
PITCH = 0.42        # diffusion column to gate column
TRACK = 0.40        # metal1 track pitch in a channel
STEP = {"ck": 0.55}  # clock channel's two levels, far enough apart for the facing poly pads
PAD = 0.33          # poly contact centre beyond the diffusion edge, 0.245 clear of p+ diffusion
RAIL = 0.41         # tap strip height
RAIL_GAP = 0.40     # tap to diffusion
EDGE = 1.6          # rail ends beyond the widest row, the supply straps 1.3 um out from it
VDD_GAP = 1.0       # ring's vss rail to the vdd rail of the latch above it

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("glosar_comparator")
shapes = {}
owners = {LI: [], M1: [], M2: []}


def box(layer, x0, y0, x1, y1, net=None):
    """Add a rectangle in um, remembering the net of routing shapes."""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    shapes.setdefault(layer, db.Region()).insert(
        db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    if net and layer in owners:
        owners[layer].append((net, x0, y0, x1, y1))


def square(layer, x, y, size, net=None):
    x, y = round(x * 200) / 200, round(y * 200) / 200
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def label(layer, x, y, text):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def mcon(x, y, net):
    square(MCON, x, y, 0.17)
    box(M1, x - 0.145, y - 0.115, x + 0.145, y + 0.115, net)


def via1(x, y, net):
    square(VIA1, x, y, 0.15)
    box(M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13, net)
    box(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)


def contacts(y0, y1):
    """Centres of a column of contacts between y0 and y1, at 0.34 pitch."""
    count = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-9) + 1)
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    return [first + i * 0.34 for i in range(count)]


# Rows: gates face the channel on the pad side (side +1 up, -1 down); columns alternate diffusion and gate.
# Each strip is (first column, nets, devices); None leaves a diffusion column without contacts.
PAIR_LOW = ["dip", "inp", "cs", "inn", "din", "inn", "cs", "inp", "dip"]
PAIR_HIGH = ["din", "inn", "cs", "inp", "dip", "inp", "cs", "inn", "din"]
PAIR = ["xpreamp.xmin"] * 4
DUMMY = ["vss", "vss", "vss"]
# Each dummy's inner column, 0.28 um clear of the farther end of the pair. The dummies of both rows
# stand at the same places either side of the axis, so the dip and din risers pass over alike.
DUMMY_X = 4 * PITCH + PITCH / 2 + 0.57

ROWS = {
    # The quad rows sit half a column either side of the axis, so each row is the other turned half a turn.
    "pair_low": ("n", -1, -PITCH / 2, [(-4, PAIR_LOW, PAIR)]),
    "pair_high": ("n", 1, PITCH / 2, [(-4, PAIR_HIGH, PAIR)]),
    # Latch right above the ring, so dip and din rise straight into its channel
    "latch_p": ("p", 1, 0.0, [
        (-6, ["vdd", "dip", None, "outn", "outp"], ["xlatch.xmin_p", "xlatch.xmcp_p"]),
        (2, ["outn", "outp", None, "din", "vdd"], ["xlatch.xmcp_n", "xlatch.xmin_n"]),
    ]),
    "latch_n": ("n", -1, 0.0, [
        (-6, ["vss", "dip", None, "clkn", "outp", "outn", "vss", "outp", "outn", "clkn", None, "din", "vss"],
         ["xlatch.xmrstdip_p", "xlatch.xmrst_p", "xlatch.xmcn_p", "xlatch.xmcn_n", "xlatch.xmrst_n",
          "xlatch.xmrstdip_n"]),
    ]),
    # Band of clocked and stop devices: the tail switches on the axis and the stop inverters either side
    "band_n": ("n", 1, 0.0, [
        (-8, ["vss", "outp", "s_n"], ["xpreamp.xmrunp_n"]),
        (-4, ["cs", "clkc", None, "s_n", None, "r_n", "tail", "clkn", "vss"],
         ["xpreamp.xmtail_clk", "xpreamp.xmtail_runp", "xpreamp.xmtail_runn", "xpreamp.xmtail_rst"]),
        (6, ["r_n", "outn", "vss"], ["xpreamp.xmrunn_n"]),
    ]),
    # The precharge devices face the clocked tail switch, so that clkc stays short
    "band_p": ("p", -1, 0.0, [
        (-8, ["vdd", "outp", "s_n"], ["xpreamp.xmrunp_p"]),
        (-4, ["dip", "clkc", "vdd"], ["xpreamp.xmpre_p"]),
        (2, ["vdd", "clkc", "din"], ["xpreamp.xmpre_n"]),
        (6, ["r_n", "outn", "vdd"], ["xpreamp.xmrunn_p"]),
    ]),
    # Clock buffer on the axis in rows of its own above the band
    "ck_p": ("p", 1, 0.0, [(-2, ["clkn", "clk", "vdd", "clkn", "clkc"], ["xmclk1_p", "xmclk2_p"])]),
    "ck_n": ("n", -1, 0.0, [(-2, ["clkn", "clk", "vss", "clkn", "clkc"], ["xmclk1_n", "xmclk2_n"])]),
    # Set-reset latch halves at the top of the s_n and r_n risers
    "sr_n": ("n", 1, 0.0, [
        (-7, ["q", "s_n", None, "qb", "vss"], ["xsr.xmq_n1", "xsr.xmq_n2"]),
        (3, ["vss", "q", None, "r_n", "qb"], ["xsr.xmqb_n2", "xsr.xmqb_n1"]),
    ]),
    "sr_p": ("p", -1, 0.0, [
        (-7, ["vdd", "s_n", "q", "qb", "vdd"], ["xsr.xmq_p1", "xsr.xmq_p2"]),
        (3, ["vdd", "q", "qb", "r_n", "vdd"], ["xsr.xmqb_p2", "xsr.xmqb_p1"]),
    ]),
}
SUPPLY = {"latch_p": "vdd", "latch_n": "vss", "band_n": "vss", "band_p": "vdd", "ck_p": "vdd", "ck_n": "vss",
          "sr_n": "vss", "sr_p": "vdd"}

# Channels: for each metal1 level from the bottom, the nets, the columns they join as (row, column),
# and for matched nets the span in columns that both halves share. Each column reaches its level on li1.
CHANNELS = {
    "input_low": [
        [("inp", [("pair_low", -3), ("pair_low", 3)], None)],
        [("inn", [("pair_low", -1), ("pair_low", 1)], None)],
    ],
    "pair_mid": [
        [("din", [("pair_low", 0), ("pair_high", -4), ("pair_high", 4)], None)],
        [("cs", [("pair_low", -2), ("pair_low", 2), ("pair_high", -2), ("pair_high", 2)], None)],
        [("dip", [("pair_low", -4), ("pair_low", 4), ("pair_high", 0)], None)],
    ],
    "input_high": [
        [("inp", [("pair_high", -1), ("pair_high", 1)], None)],
        [("inn", [("pair_high", -3), ("pair_high", 3)], None)],
    ],
    # The latch outputs cross in the channel, each on li1 under the other's metal1, and step out to their
    # stop inverters a level above, between the crossing and clkn's landings on the reset gates. With the
    # crossing right under the landings, outn took 0.09 fF more of clkn than outp.
    "latch": [
        [("dip", [("latch_p", -5), ("latch_n", -5)], None),
         ("outp", [("latch_p", -2), ("latch_n", -2), ("latch_p", 3), ("latch_n", 1)], None),
         ("din", [("latch_p", 5), ("latch_n", 5)], None)],
        [("outn", [("latch_p", -3), ("latch_n", -1), ("latch_p", 2), ("latch_n", 2)], None)],
        [("outp", [("latch_n", -2)], None), ("outn", [("latch_n", 2)], None)],
        [],
    ],
    # The stop inverters' gates face each other across the band channel
    "band": [
        [("outp", [("band_n", -7), ("band_p", -7)], None), ("outn", [("band_n", 7), ("band_p", 7)], None)],
        [("s_n", [("band_n", -6), ("band_p", -6), ("band_n", -1)], None),
         ("r_n", [("band_n", 6), ("band_p", 6), ("band_n", 1)], None)],
        [("clkc", [("band_n", -3), ("band_p", -3), ("band_p", 3)], None)],
    ],
    # clk comes in from the left on the top level, beside clkc
    "ck": [
        [("clkn", [("ck_p", -2), ("ck_n", -2), ("ck_p", 1), ("ck_n", 1)], None)],
        [("clk", [("ck_p", -1), ("ck_n", -1)], None), ("clkc", [("ck_p", 2), ("ck_n", 2)], None)],
    ],
    # q and qb switch opposite ways, so they run a level apart
    "sr": [
        [("s_n", [("sr_n", -6), ("sr_p", -6)], None), ("r_n", [("sr_n", 6), ("sr_p", 6)], None)],
        [("q", [("sr_n", -7), ("sr_p", -5), ("sr_n", 4), ("sr_p", 4)], None)],
        [],
        [("qb", [("sr_p", -4), ("sr_n", -4), ("sr_p", 5), ("sr_n", 7)], None)],
    ],
}

# Rows and channels from the bottom
STACK = ["input_low", "pair_low", "pair_mid", "pair_high", "input_high", "latch_p", "latch", "latch_n",
         "band_n", "band", "band_p", "ck_p", "ck", "ck_n", "sr_n", "sr", "sr_p"]

# Metal2 risers: net, column, the places it joins with via1 (a channel level, a row's far contact or
# gate pad, the cell's bottom edge, or a rail it only reaches), and a level it only reaches, so matched
# nets get the same metal. Jogs run on metal2 over a rail, where they see the rail alone.
RISERS = [
    ("inp", -5, [("edge",), ("input_low", 0), ("input_high", 0)], ("input_high", 1)),
    ("inn", 5, [("edge",), ("input_low", 1), ("input_high", 1)], None),
    # dip and din leave the quad outside the dummies, step in over the ring's rail and rise past their
    # latch gates to the precharge drains in the band
    ("dip", -8, [("pair_mid", 2), ("rail", "ring")], ("pair_mid", 0)),
    ("din", 8, [("pair_mid", 0), ("rail", "ring")], None),
    ("dip", -5, [("rail", "ring"), ("latch", 0), ("far", "band_p", -4)], None),
    ("din", 5, [("rail", "ring"), ("latch", 0), ("far", "band_p", 4)], None),
    # cs climbs the axis, turning to metal3 under the clkn jog, and reaches down past the lower row of
    # the quad, so dip and din see the same cs wire
    ("cs", 0, [("pair_mid", 1), ("rail", "ring")], ("input_low", 0)),
    # Latch outputs straight up to their stop inverters
    ("outp", -7, [("latch", 2), ("pad", "band_n", -7)], None),
    ("outn", 7, [("latch", 2), ("pad", "band_n", 7)], None),
    # clkc comes down beside the axis, and a stub mirrors it over the band, because the riser alone gave
    # din 0.033 fF more of clkc than dip, which moved the offset by 0.4 mV
    ("clkc", 3, [("ck", 1), ("band", 2)], None),
    ("clkc", -3, [("band", 2), ("rail", "band_p")], None),
    # clkn comes down the axis and steps out over the vss rail to the latch resets
    ("clkn", 0, [("ck", 0), ("rail", "latch_n")], None),
    ("clkn", -3, [("rail", "latch_n"), ("pad", "latch_n", -3)], None),
    ("clkn", 3, [("pad", "band_n", 3), ("rail", "latch_n"), ("pad", "latch_n", 3)], None),
    # s_n and r_n rise straight from the band to the set-reset latch
    ("s_n", -6, [("band", 1), ("sr", 0)], None),
    ("r_n", 6, [("band", 1), ("sr", 0)], None),
]
JOGS = [("dip", -8, -5, "ring"), ("din", 8, 5, "ring"), ("clkn", -3, 3, "latch_n")]

NETS = {"q": "cmp", "qb": "cmpb"}

terminals = {}
rows = {}
level_y = {}


def draw_strip(name, k0, nets, gates):
    """Draw one diffusion strip of a row and record its terminals."""
    kind, side, offset = rows[name]["kind"], rows[name]["side"], rows[name]["offset"]
    edge = rows[name]["edge"]
    implant = NSDM if kind == "n" else PSDM

    # Draw the diffusion under each gate, as wide as that device, aligned on the pad side
    for index, gate in enumerate(gates):
        low = (k0 + 2 * index) * PITCH + offset - 0.145
        high = (k0 + 2 * index + 2) * PITCH + offset + 0.145
        far_edge = edge - side * SIZES[gate][0]
        box(DIFF, low, edge, high, far_edge)
        box(implant, low - 0.125, edge + side * 0.125, high + 0.125, far_edge - side * 0.125)

    # Draw the gates with their poly contacts on the pad side
    for index, gate in enumerate(gates):
        column = k0 + 2 * index + 1
        net = nets[2 * index + 1]
        x = column * PITCH + offset
        width, length, _ = SIZES[gate]
        far_edge = edge - side * width
        pad_y = edge + side * PAD
        box(POLY, x - length / 2, far_edge - side * 0.13, x + length / 2, pad_y)
        pad_width = max(length, 0.27)
        box(POLY, x - pad_width / 2, pad_y - 0.165, x + pad_width / 2, pad_y + 0.165)
        square(LICON, x, pad_y, 0.17)
        square(NPC, x, pad_y, 0.37)
        box(LI, x - 0.165, pad_y - 0.085, x + 0.165, pad_y + 0.085, net)
        if gate in LVT:
            box(LVTN, x - length / 2 - 0.18, edge + side * 0.18, x + length / 2 + 0.18, far_edge - side * 0.18)
        terminals[(name, column)] = {"net": net, "x": x, "low": pad_y, "high": pad_y, "pad": pad_y}

    # Contact the diffusion columns, and tie supply columns to the rail
    for index in range(0, len(nets), 2):
        net = nets[index]
        if net is None:
            continue
        x = (k0 + index) * PITCH + offset
        width = max(SIZES[gates[g]][0] for g in (index // 2 - 1, index // 2) if 0 <= g < len(gates))
        far_edge = edge - side * width
        centres = contacts(min(edge, far_edge) + 0.06, max(edge, far_edge) - 0.06)
        for y in centres:
            square(LICON, x, y, 0.17)
        low, high = centres[0] - 0.165, centres[-1] + 0.165
        if net == SUPPLY.get(name):
            rail = rows[name]["rail"]
            low, high = min(low, rail), max(high, rail)
        box(LI, x - 0.085, low, x + 0.085, high, net)
        terminals[(name, k0 + index)] = {"net": net, "x": x, "low": centres[0], "high": centres[-1],
                                         "far": centres[0] if side > 0 else centres[-1]}


def rail(name, x0, x1):
    """Supply tap beside a row, with li1 and metal1."""
    row = rows[name]
    y = row["rail"]
    box(TAP, x0, y - RAIL / 2, x1, y + RAIL / 2)
    implant = PSDM if row["kind"] == "n" else NSDM
    box(implant, x0 - 0.125, y - RAIL / 2 - 0.125, x1 + 0.125, y + RAIL / 2 + 0.125)
    if row["kind"] == "p":
        box(NWELL, x0 - 0.18, row["edge"] + row["side"] * 0.18, x1 + 0.18, y - row["side"] * (RAIL / 2 + 0.18))
    net = SUPPLY.get(name, "vss")
    box(LI, x0 + 0.035, y - 0.17, x1 - 0.035, y + 0.17, net)
    box(M1, x0, y - 0.24, x1, y + 0.24, net)
    k = int(x0 / PITCH) + 1 if x0 > 0 else -int(-x0 / PITCH) + 1
    while k * PITCH + 0.205 < x1:
        square(LICON, k * PITCH, y, 0.17)
        square(MCON, k * PITCH, y, 0.17)
        k += 1


def row_span(name):
    offset = rows[name]["offset"]
    return (min(k0 for k0, *_ in ROWS[name][3]) * PITCH + offset - 0.145,
            max(k0 + len(nets) - 1 for k0, nets, _ in ROWS[name][3]) * PITCH + offset + 0.145)


def widest(name):
    return max(SIZES[gate][0] for _, _, gates in ROWS[name][3] for gate in gates)


def place(ring_bottom):
    """Give every row its edges and rail and every channel level its height, from the bottom."""
    y = ring_bottom + 0.6
    rail = None
    for name in STACK:
        if name in CHANNELS:
            count = len(CHANNELS[name])
            for level in range(count):
                level_y[(name, level)] = y + level * STEP.get(name, TRACK)
            y += (count - 1) * STEP.get(name, TRACK)
            continue
        kind, side, offset, _ = ROWS[name]
        row = rows[name] = {"kind": kind, "side": side, "offset": offset}
        width = widest(name)

        # Place the quad rows inside the ring
        if name not in SUPPLY:
            if side > 0:
                row["edge"] = y + 0.35 + width
                y = row["edge"] + PAD
            else:
                row["edge"] = y + PAD
                y = row["edge"] + width + 0.35
            continue

        # Share each rail between the rows either side. The first row gets its own rail above the
        # ring's, far enough for its well to clear the ring's tap.
        if rail is None:
            rows["ring"] = {"kind": "n", "rail": y + 0.6}
            rail = y + 0.6 + (VDD_GAP if kind == "p" else 0.0)
        if side > 0:
            row["rail"] = rail
            row["edge"] = row["rail"] + RAIL / 2 + RAIL_GAP + width
            y = row["edge"] + PAD
        else:
            row["edge"] = y + PAD
            row["rail"] = rail = row["edge"] + width + RAIL_GAP + RAIL / 2
            y = rail
    return y


def main(argv):
    output = Path(argv[0]) if argv else Path("build/gds/glosar_comparator.gds")

    # Place the rows and channels
    ring_bottom = CAP_BOTTOM + CTAIL[1] + 0.9
    place(ring_bottom)
    ring_top = rows["ring"]["rail"]
    cell_top = rows["sr_p"]["rail"] + 0.6

    # Draw the rows
    print("drawing the rows")
    for name in ROWS:
        for k0, nets, gates in ROWS[name][3]:
            draw_strip(name, k0, nets, gates)
    dummies = {name: ((-DUMMY_X - rows[name]["offset"]) / PITCH - 2, (DUMMY_X - rows[name]["offset"]) / PITCH)
               for name in ("pair_low", "pair_high")}
    for name, columns in dummies.items():
        for k0 in columns:
            draw_strip(name, k0, DUMMY, ["dummy"])

    # Tie each dummy's gate and both ends to the ring on li1
    # Keep the ring clear of the dummies, and its metal1 1.3 um from the dip and din risers, because each
    # riser took 0.15 fF more from the ring at 0.55 um
    ring_x = max(DUMMY_X + 2 * PITCH + 0.145 + 0.27 + RAIL / 2, 8 * PITCH + 1.3)
    for name, columns in dummies.items():
        for k0 in columns:
            ends = [terminals[(name, k0)], terminals[(name, k0 + 2)]]
            pad_y = terminals[(name, k0 + 1)]["pad"]
            for end in ends:
                box(LI, end["x"] - 0.085, min(end["low"], pad_y - 0.085), end["x"] + 0.085,
                    max(end["high"], pad_y + 0.085), "vss")
            inner = ends[1]["x"] + 0.085 if k0 < 0 else ends[0]["x"] - 0.085
            box(LI, inner, pad_y - 0.085, -ring_x if k0 < 0 else ring_x, pad_y + 0.085, "vss")

    # Draw the supply rails
    x_low = min(row_span(name)[0] for name in SUPPLY)
    x_high = max(row_span(name)[1] for name in SUPPLY)
    for name in ["ring"] + list(SUPPLY):
        rail(name, x_low - EDGE, x_high + EDGE)

    # Draw the guard ring round the pair
    print("drawing the guard ring and Ctail")
    for x0, y0, x1, y1 in ((-ring_x, ring_bottom, ring_x, ring_bottom), (-ring_x, ring_top, ring_x, ring_top),
                           (-ring_x, ring_bottom, -ring_x, ring_top), (ring_x, ring_bottom, ring_x, ring_top)):
        box(TAP, x0 - RAIL / 2, y0 - RAIL / 2, x1 + RAIL / 2, y1 + RAIL / 2)
        box(PSDM, x0 - RAIL / 2 - 0.125, y0 - RAIL / 2 - 0.125, x1 + RAIL / 2 + 0.125, y1 + RAIL / 2 + 0.125)
        box(LI, x0 - 0.17, y0 - 0.17, x1 + 0.17, y1 + 0.17, "vss")
        box(M1, x0 - 0.17, y0 - 0.17, x1 + 0.17, y1 + 0.17, "vss")
    for k in range(-int(ring_x / PITCH), int(ring_x / PITCH) + 1):
        square(LICON, k * PITCH, ring_bottom, 0.17)
        square(MCON, k * PITCH, ring_bottom, 0.17)
    for x in (-ring_x, ring_x):
        for i in range(1, int((ring_top - ring_bottom) / PITCH)):
            square(LICON, x, ring_bottom + i * PITCH, 0.17)
            square(MCON, x, ring_bottom + i * PITCH, 0.17)

    # Place Ctail under the ring on the axis, its metal3 bottom plate on vss and its capm top plate on tail
    cap_w, cap_l = CTAIL
    cap_y0 = CAP_BOTTOM
    box(CAPM, -cap_w / 2, cap_y0, cap_w / 2, cap_y0 + cap_l)
    box(M3, -cap_w / 2 - 0.2, cap_y0 - 0.2, cap_w / 2 + 0.2, ring_bottom + 0.17)

    # Tie the bottom plate to the ring, clear of the input risers
    for x in (-3.5, -0.8, 0.8, 3.5):
        square(VIA2, x, ring_bottom, 0.2)
        square(M2, x, ring_bottom, 0.37)
        square(VIA1, x, ring_bottom, 0.15)

    # Contact the top plate at its top edge only, because Magic counts metal4 over the plate as wiring to vss
    for j in range(3):
        square(VIA3, 0.0, cap_y0 + cap_l - 0.6 - j * 0.4, 0.2)
    box(M4, -0.25, cap_y0 + cap_l - 1.65, 0.25, cap_y0 + cap_l - 0.35)

    # Bring tail up from its diffusion to metal4, and down the axis to the top plate
    end = terminals[("band_n", 2)]
    xt, yt = end["x"], end["far"]
    square(MCON, xt, yt, 0.17)
    box(M1, xt - 0.16, yt - 0.145, xt + 0.16, yt + 0.145, "tail")
    square(VIA1, xt, yt, 0.15)
    box(M2, xt - 0.185, yt - 0.185, xt + 0.185, yt + 0.185, "tail")
    square(VIA2, xt, yt, 0.2)
    square(M3, xt, yt, 0.5)
    square(VIA3, xt, yt, 0.2)
    box(M4, -xt - 0.25, yt - 0.25, xt + 0.25, yt + 0.25)
    box(M4, -0.15, cap_y0 + cap_l - 0.5, 0.15, yt)

    # Collect the via1 of every riser on its level
    vias = {}
    for net, column, places, _ in RISERS:
        for place_ in places:
            if place_[0] in CHANNELS:
                vias.setdefault((place_, net), []).append(column * PITCH)

    # Draw each channel level: li1 from each column to the level, and metal1 along it
    print("wiring the channels")
    track_x = {}
    for name, levels in CHANNELS.items():
        for level, entries in enumerate(levels):
            y = level_y[(name, level)]
            for net, columns, span in entries:
                xs = []
                for key in columns:
                    end = terminals[key]
                    assert end["net"] == net, f"{key} is {end['net']}, not {net}"
                    start = end["high"] if y > end["high"] else end["low"]
                    box(LI, end["x"] - 0.085, start, end["x"] + 0.085, y + (0.085 if y > start else -0.085), net)
                    mcon(end["x"], y, net)
                    xs.append(end["x"])
                xs += vias.get(((name, level), net), [])
                low, high = min(xs), max(xs)
                if span:
                    low, high = min(low, span[0] * PITCH - 0.145), max(high, span[1] * PITCH + 0.145)
                box(M1, low, y - 0.07, high, y + 0.07, net)

                # Fill between pads closer than the spacing rule, which would leave a notch
                xs.sort()
                for left, right in zip(xs, xs[1:]):
                    if right - left < 0.29 + 0.14:
                        box(M1, left, y - 0.115, right, y + 0.115, net)
                track_x[net] = ((low + high) / 2, y)

    # Draw the metal2 risers with via1 at each place they join
    for net, column, places, reach in RISERS:
        x = column * PITCH
        ends = []
        for place_ in places:
            if place_[0] == "edge":
                ends.append(0.0)
                label(M2, x, 0.15, net)
                continue
            if place_[0] == "rail":
                ends.append(rows[place_[1]]["rail"])
                continue
            if place_[0] in CHANNELS:
                y = level_y[place_]
                via1(x, y, net)
            else:
                end = terminals[place_[1:]]
                assert end["net"] == net, f"{net} riser misses {place_}"
                y = end["far"] if place_[0] == "far" else end["pad"]
                mcon(end["x"], y, net)
                via1(end["x"], y, net)
                box(M2, min(x, end["x"]) - 0.07, y - 0.07, max(x, end["x"]) + 0.07, y + 0.07, net)
            ends.append(y)
        if reach:
            ends.append(level_y[reach])
        box(M2, x - 0.07, min(ends), x + 0.07, max(ends), net)
    for net, first, last, row in JOGS:
        y = rows[row]["rail"]
        box(M2, min(first, last) * PITCH - 0.07, y - 0.07, max(first, last) * PITCH + 0.07, y + 0.07, net)

    # Take cs over the clkn jog on metal3, and across to its tail switch
    # The via stack mirrors the tail's, because at the cs column beside the dip riser it gave dip
    # 0.074 fF more of cs than din.
    end = terminals[("band_n", -4)]
    xc, yc = end["x"], end["far"]
    x_stack = -terminals[("band_n", 2)]["x"]
    y_turn = rows["latch_n"]["rail"] - 0.4
    box(M2, -0.07, ring_top, 0.07, y_turn, "cs")
    for x, y in ((0.0, y_turn), (x_stack, yc)):
        box(M2, x - 0.185, y - 0.185, x + 0.185, y + 0.185, "cs")
        square(VIA2, x, y, 0.2)
        square(M3, x, y, 0.5)
    box(M3, -0.15, y_turn, 0.15, yc)
    box(M3, x_stack, yc - 0.15, 0.15, yc + 0.15)
    via1(x_stack, yc, "cs")
    mcon(xc, yc, "cs")
    box(M1, xc - 0.07, yc - 0.07, x_stack, yc + 0.07, "cs")

    # Run the supply straps and label the supply ports at the top
    strap_vss = x_low - EDGE + 0.3
    box(M2, strap_vss - 0.15, ring_top, strap_vss + 0.15, cell_top, "vss")
    for y in [ring_top] + [rows[name]["rail"] for name, net in SUPPLY.items() if net == "vss"]:
        via1(strap_vss, y, "vss")
    label(M2, strap_vss, cell_top - 0.2, "vss")
    strap_vdd = x_high + EDGE - 0.3
    vdd_rails = [rows[name]["rail"] for name, net in SUPPLY.items() if net == "vdd"]
    box(M2, strap_vdd - 0.15, min(vdd_rails), strap_vdd + 0.15, cell_top, "vdd")
    for y in vdd_rails:
        via1(strap_vdd, y, "vdd")
    label(M2, strap_vdd, cell_top - 0.2, "vdd")

    # Bring clk in from the left edge on the top level of the clock channel
    y = level_y[("ck", 1)]
    box(M1, x_low - EDGE, y - 0.07, terminals[("ck_n", -1)]["x"], y + 0.07, "clk")
    label(M1, x_low - 0.8, y, "clk")
    for net, text in NETS.items():
        label(M1, *track_x[net], text)
    check_shorts()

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
    print(f"wrote {output}: {bbox.width():.2f} x {bbox.height():.2f} um")


def check_shorts():
    """Stop on routing shapes of two nets closer than the spacing rule."""
    for layer, space in ((LI, 0.17), (M1, 0.14), (M2, 0.14)):
        items = owners[layer]
        for i, (net0, ax0, ay0, ax1, ay1) in enumerate(items):
            for net1, bx0, by0, bx1, by1 in items[i + 1:]:
                if net0 != net1 and bx0 < ax1 + space - 1e-6 and ax0 < bx1 + space - 1e-6 \
                        and by0 < ay1 + space - 1e-6 and ay0 < by1 + space - 1e-6:
                    sys.exit(f"layer {layer}: {net0} at ({ax0:.2f}, {ay0:.2f}) and {net1} at ({bx0:.2f}, {by0:.2f})")


if __name__ == "__main__":
    main(sys.argv[1:])
