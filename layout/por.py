# Power-on reset macro layout

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

# Private temporary folder: the kit's PCell library writes its preprocessed modules there under fixed names,
# so two layouts built at once in one shared folder break each other
tempfile.tempdir = tempfile.mkdtemp(prefix="por-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/por.gds"

# Devices: name, PCell, w and l in um, fingers, nets (drain gate source bulk)
DEVICES = [
    ("xclamp.xp1", "pmosHV", 4.0, 2.0, 1, "xclamp.n1 xclamp.n1 vdd vdd"),
    ("xclamp.xp2", "pmosHV", 4.0, 2.0, 1, "a a xclamp.n1 xclamp.n1"),
    ("xclamp.xm6", "nmosHV", 4.0, 2.0, 1, "a a xclamp.foot vss"),
    ("xclamp.xmc", "nmosHV", 1.0, 0.45, 1, "xclamp.foot x vss vss"),
    ("xdetect.xr3", "rhigh", 0.5, 270.0, 1, "vdd x vdd"),
    ("xdetect.xm5", "nmosHV", 4.0, 2.0, 1, "x a vss vss"),
    ("xdetect.xm7", "pmosHV", 2.0, 0.5, 1, "a x vdd vdd"),
    ("xdetect.xm8", "nmosHV", 0.3, 4.0, 1, "x fb vss vss"),
    ("xdetect.xmcx", "pmosHV", 8.0, 7.0, 1, "vdd x vdd vdd"),
    ("xbuffer.xps0", "pmosHV", 0.3, 0.4, 1, "slow x xbuffer.s1 vdd"),
    ("xbuffer.xns", "nmosHV", 0.5, 0.45, 1, "slow x vss vss"),
    ("xbuffer.xmcs", "nmosHV", 12.0, 10.0, 1, "vss slow vss vss"),
    ("xbuffer.xmk", "pmosHV", 0.3, 1.0, 1, "slow xbuffer.n2 vdd vdd"),
    ("xbuffer.xp2", "pmosHV", 1.0, 0.4, 1, "xbuffer.n2 slow vdd vdd"),
    ("xbuffer.xn2", "nmosHV", 0.5, 0.45, 1, "xbuffer.n2 slow vss vss"),
    ("xbuffer.xp3", "pmosHV", 3.0, 0.4, 1, "fb xbuffer.n2 vdd vdd"),
    ("xbuffer.xn3", "nmosHV", 1.5, 0.45, 1, "fb xbuffer.n2 vss vss"),
    ("xbuffer.xp4", "pmosHV", 16.0, 0.4, 2, "rst fb vdd vdd"),
    ("xbuffer.xn4", "nmosHV", 8.0, 0.45, 2, "rst fb vss vss"),
]

# Starved chain, as cells/make_chain.py writes it: device k from node k-1 down to node k, well on its source
CHAIN = 24
CHAIN_NODES = ["vdd"] + [f"xbuffer.xchain.n{k}" for k in range(1, CHAIN)] + ["xbuffer.s1"]
DEVICES += [(f"xbuffer.xchain.xp{k}", "pmosHV", 0.3, 2.0, 1, f"{CHAIN_NODES[k]} vss {CHAIN_NODES[k - 1]} {CHAIN_NODES[k - 1]}")
            for k in range(1, CHAIN + 1)]
TABLE = {name: dict(pcell=pcell, w=w, l=l, ng=ng, nets=nets.split()) for name, pcell, w, l, ng, nets in DEVICES}
BLOCKS = {"xclamp": "por_clamp", "xdetect": "por_detect", "xbuffer": "por_buffer", "xbuffer.xchain": "por_chain"}

# Layers
ACTIV, POLY, CONT, M1, VIA1, M2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
NWELL, TGO, PSD, M1_TEXT, M2_TEXT = (31, 0), (44, 0), (14, 0), (8, 25), (10, 25)

# Rule values in um
GRID = 0.005
CONT_SIZE, CONT_GAP, POLY_ENC = 0.16, 0.18, 0.07
HEAD_CONT = 0.25          # contact on a gate head, from the Activ edge
VIA, VIA_PAD = 0.19, 0.29
WELL_ENC = 0.62           # NWell around P+ Activ and ties inside ThickGateOx
WELL_GAP = 1.8            # NWell to NWell of another net
TRACK, TRACK_GAP = 0.28, 0.25

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("por")
sg13g2_pycell_lib.PyCellLib().register("SG13_dev")


def unit(value):
    return f"{value:g}u"


def bent_length(w, stripe, bends, space=0.18):
    """The length that the kit's rhigh model gives b bends of a stripe l: each bend counts less than its centre line."""
    kappa, narrowing = 1.85, 0.04
    return (bends + 1) * stripe + bends * (2 / kappa * (w - narrowing) + space)


def check_table():
    """Stop when a size in the table differs from the schematic in cells/."""
    drawn = {}
    for path in sorted((ROOT / "cells").glob("por_*.spice")):
        block = None
        for line in path.read_text().splitlines():
            words = line.lower().split()
            if words[:1] == [".subckt"]:
                block = words[1]
            elif block and words and words[0].startswith("x") and "=" in line:
                values = {key: float(value.rstrip("u")) for key, value in (word.split("=", 1) for word in words if "=" in word)
                          if key in ("w", "l", "ng", "b", "ps")}
                length = bent_length(values["w"], values["l"], values.get("b", 0), values.get("ps", 0.18))
                drawn[block, words[0]] = (values["w"], round(length, 1), int(values.get("ng", 1)))
    wrong = []
    for name, spec in TABLE.items():
        path, device = name.rsplit(".", 1)
        found = drawn.get((BLOCKS[path], device))
        if found != (spec["w"], round(spec["l"], 1), spec["ng"]):
            wrong.append(f"{name} is {found} in cells/ and {(spec['w'], spec['l'], spec['ng'])} here")
    if wrong or len(drawn) != len(TABLE):
        sys.exit("por: the device table differs from the schematic: " + "; ".join(wrong or [f"{len(drawn)} devices there, {len(TABLE)} here"]))
    print(f"por: {len(TABLE)} devices agree with cells/", file=sys.stderr)


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layout.layer(*layer)).insert(box)
    return box


def via1(x, y, m2=VIA_PAD, m1=(VIA_PAD, VIA_PAD)):
    x, y, h = snap(x), snap(y), VIA / 2
    rect(VIA1, x - h, y - h, x + h, y + h)
    rect(M1, x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
    rect(M2, x - m2 / 2, y - m2 / 2, x + m2 / 2, y + m2 / 2)


def contacts(x0, x1, y0):
    """A row of contacts between x0 and x1, bottom edge at y0."""
    count = max(1, int((x1 - x0 + CONT_GAP) // (CONT_SIZE + CONT_GAP)))
    start = snap((x0 + x1) / 2 - (count * CONT_SIZE + (count - 1) * CONT_GAP) / 2)
    for index in range(count):
        x = start + index * (CONT_SIZE + CONT_GAP)
        rect(CONT, x, y0, x + CONT_SIZE, y0 + CONT_SIZE)
    return start, start + count * CONT_SIZE + (count - 1) * CONT_GAP


class Device:
    """A PCell placed with its Activ corner at (x, y), and its strips and gates in um."""

    def __init__(self, name, x, y, pcell=None, **params):
        spec = dict(TABLE[name]) if name in TABLE else {}
        spec.update(params)
        self.name, self.nets = name, spec.get("nets")
        pcell = pcell or spec["pcell"]
        if pcell in ("nmosHV", "pmosHV"):
            values = {"w": unit(spec["w"]), "l": unit(spec["l"]), "ng": str(spec["ng"])}
        else:
            values = {key: (unit(value) if isinstance(value, float) else str(value)) for key, value in spec.items()
                      if key not in ("pcell", "nets", "ng")}
        cell = layout.create_cell(pcell, "SG13_dev", values)
        origin = (self.region(cell, ACTIV) if pcell != "rhigh" else pya.Region(cell.bbox())).bbox()
        self.trans = pya.DCplxTrans(snap(x - origin.left * layout.dbu), snap(y - origin.bottom * layout.dbu))
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        self.cell = cell
        self.active = self.boxes(ACTIV)[-1] if pcell != "rhigh" else None
        self.strips = sorted(self.boxes(M1), key=lambda box: box.left)
        self.gates = sorted(self.boxes(POLY), key=lambda box: box.left)

    @staticmethod
    def region(cell, layer):
        return pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))

    def boxes(self, layer):
        found = [self.trans * (pya.DBox(polygon.bbox()) * layout.dbu) for polygon in self.region(self.cell, layer).each()]
        return sorted(found, key=lambda box: box.area())

    def head(self, gate, side, width=None, span=None):
        """A contacted gate head beyond the Activ edge (side +1 above, -1 below); returns its Metal1 pad."""
        box = self.gates[gate]
        edge = self.active.top if side > 0 else self.active.bottom
        x0, x1 = span or (box.left, box.right)
        if width:
            middle = (x0 + x1) / 2
            x0, x1 = max(x0, middle - width / 2), min(x1, middle + width / 2)
        reach = HEAD_CONT + CONT_SIZE + POLY_ENC
        rect(POLY, x0, edge, x1, edge + side * reach)
        low = edge + side * HEAD_CONT if side > 0 else edge - HEAD_CONT - CONT_SIZE
        left, right = contacts(x0 + POLY_ENC, x1 - POLY_ENC, low)
        return rect(M1, left - 0.05, low - 0.06, right + 0.05, low + CONT_SIZE + 0.14) if side > 0 else \
            rect(M1, left - 0.05, low - 0.14, right + 0.05, low + CONT_SIZE + 0.06)

    def strip_via(self, strip, y=None):
        """A Via1 on a source or drain strip, at y or in the middle of the Activ; returns its centre."""
        box = self.strips[strip]
        y = (self.active.top + self.active.bottom) / 2 if y is None else y
        # a strip is narrower than a via, so its pad is made long enough for the minimum area
        via1(box.center().x, y, m1=(VIA_PAD, 0.36) if self.active.height() >= 0.36 else (0.36, VIA_PAD))
        return pya.DPoint(snap(box.center().x), snap(y))

    def extend(self, strip, y):
        """A source or drain strip drawn on to y."""
        box = self.strips[strip]
        return rect(M1, box.left, box.top if y > box.top else box.bottom, box.right, y)

    def stub(self, gate, y, x=None, to=None):
        """Gate poly from the Activ edge to a track at y, contacted there; to joins the gate of another device."""
        box = self.gates[gate]
        x = box.center().x if x is None else x
        half = CONT_SIZE / 2 + POLY_ENC
        edge = self.active.top if y > self.active.top else self.active.bottom
        end = y + half if y > edge else y - half
        if to is not None:
            end = to.active.top if y < self.active.bottom else to.active.bottom
        rect(POLY, x - half, edge, x + half, end)
        rect(CONT, x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)
        return rect(M1, x - CONT_SIZE / 2 - 0.05, y - TRACK / 2, x + CONT_SIZE / 2 + 0.05, y + TRACK / 2)


def cell_size(pcell, **values):
    cell = layout.create_cell(pcell, "SG13_dev", values)
    box = Device.region(cell, ACTIV).bbox().to_dtype(layout.dbu)
    return box.width(), box.height()


# Starved chain, two columns of wells beside the macro
def chain(x0, y0, vss_y):
    aw, ah = size("xbuffer.xchain.xp1")
    tap_w, tap_h = 1.0, 0.78
    gap = 1.0                     # keeps the ties of neighbouring wells 3.2 um apart (NBL.c)
    pitch = 3.6                   # nBuLay of one tie to the next well, 2.2 um (NBL.d)
    width = 2 * WELL_ENC + aw + gap + tap_w
    column_gap = 1.82
    rows = CHAIN // 2
    height = (rows - 1) * pitch + tap_h + 2 * WELL_ENC
    wells = []
    for column in range(2):
        cx = x0 + column * (width + column_gap)
        for row in range(rows):
            # column 0 runs down from the top and column 1 back up; facing ties sit a row apart (NBL.c)
            yc = y0 + height - WELL_ENC - tap_h / 2 - row * pitch if column == 0 else y0 + WELL_ENC + tap_h / 2 + row * pitch
            wells.append((column, cx, yc, (row % 2 == 0) == (column == 0)))

    # wells, devices and ties
    devices = []
    for k, (column, cx, yc, tap_left) in enumerate(wells, start=1):
        tx = cx + WELL_ENC if tap_left else cx + width - WELL_ENC - tap_w
        ax = tx + tap_w + gap if tap_left else cx + WELL_ENC
        device = Device(f"xbuffer.xchain.xp{k}", ax, yc - ah / 2)
        Device("tie", tx, yc - tap_h / 2, pcell="ntap1", w=unit(tap_w), l=unit(tap_h))
        rect(NWELL, tx - WELL_ENC, yc - tap_h / 2 - WELL_ENC, tx + tap_w + WELL_ENC, yc + tap_h / 2 + WELL_ENC)
        rect(NWELL, min(ax, tx) - WELL_ENC, yc - ah / 2 - WELL_ENC, max(ax + aw, tx + tap_w) + WELL_ENC, yc + ah / 2 + WELL_ENC)
        source, drain = (device.strips[0], device.strips[1]) if tap_left else (device.strips[1], device.strips[0])
        rect(M1, min(source.left, tx + 0.1), yc - ah / 2, max(source.right, tx + tap_w - 0.1), yc + ah / 2)
        device.tie = pya.DBox(tx + 0.08, yc - tap_h / 2 + 0.09, tx + tap_w - 0.08, yc + tap_h / 2 - 0.09)
        device.drain, device.side = drain, +1 if column == 0 else -1
        pad = device.head(0, device.side)
        device.via = pad.left + VIA_PAD / 2 if tap_left else pad.right - VIA_PAD / 2
        via1(device.via, pad.center().y)
        device.pad = pad
        devices.append(device)

    # drain of each device to the tie of the next
    for device, after in zip(devices, devices[1:]):
        if device.side == after.side:
            start = device.active.bottom if device.side > 0 else device.active.top
            end = after.tie.top if device.side > 0 else after.tie.bottom
            rect(M1, device.drain.left - 0.02, start, device.drain.right + 0.02, end)
    turn, back = devices[CHAIN // 2 - 1], devices[CHAIN // 2]
    low = y0 - 0.5
    rect(M1, turn.drain.left - 0.02, turn.active.bottom, turn.drain.right + 0.02, low)
    rect(M1, turn.drain.left - 0.02, low, back.tie.right, low + 0.3)
    rect(M1, back.tie.left, low, back.tie.right, back.tie.bottom)

    # gates to vss, one Metal2 line a column
    for column in range(2):
        members = devices[column * rows:(column + 1) * rows]
        xs = [device.via for device in members]
        ys = [device.pad.center().y for device in members] + [vss_y]
        line = rect(M2, min(xs) - VIA_PAD / 2, min(ys) - VIA_PAD / 2, max(xs) + VIA_PAD / 2, max(ys) + VIA_PAD / 2)
    rect(M2, x0 - column_gap, vss_y - 0.15, line.right, vss_y + 0.15)
    frame = pya.DBox(x0, y0, x0 + 2 * width + column_gap, y0 + height)
    return devices, frame


def vline(x, y0, y1, width=VIA_PAD):
    """A Metal2 line between two via centres."""
    return rect(M2, x - width / 2, min(y0, y1) - VIA_PAD / 2, x + width / 2, max(y0, y1) + VIA_PAD / 2)


def hline(layer, y, x0, x1, width=TRACK):
    return rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def size(name):
    spec = TABLE[name]
    return cell_size(spec["pcell"], w=unit(spec["w"]), l=unit(spec["l"]), ng=str(spec["ng"]))


def row(names, x, gap=0.45):
    """Left edges of devices laid side by side from x."""
    edges = {}
    for name in names:
        edges[name] = x
        x += size(name)[0] + gap
    return edges, x - gap


def main():
    check_table()

    # floor plan: rows from the bottom, the chain to the right
    rail_low = 13.25                       # substrate tie rail, Metal1
    rail_high = rail_low + 0.8
    array_low = rail_high + 1.35           # under the pair: gate bar, then foot bar
    row_c = array_low + TABLE["xdetect.xm5"]["w"] / 2
    tracks = [row_c + 0.8 + index * (TRACK + TRACK_GAP) + TRACK / 2 for index in range(4)]
    x_track, slow_track, n2_track, fb_track = tracks
    row_b = tracks[-1] + TRACK / 2 + 0.25 + 0.55
    tall = max(size(name)[1] for name in ("xdetect.xmcx", "xbuffer.xp4"))
    supply_low = row_b + tall + 0.43

    # row C, nMOS under the channel, tops aligned
    # the pair in three islands: dummy and half of M5, M6 in two fingers, half of M5 and dummy
    pair_w = cell_size("nmosHV", w=unit(TABLE["xdetect.xm5"]["w"]), l=unit(TABLE["xdetect.xm5"]["l"]), ng="2")[0]
    m6_w = cell_size("nmosHV", w=unit(TABLE["xclamp.xm6"]["w"]), l=unit(TABLE["xclamp.xm6"]["l"]), ng="2")[0]
    xmc_x = 0.3
    pair_x = xmc_x + size("xclamp.xmc")[0] + 0.3
    m6_x = pair_x + pair_w + 0.21
    right_x = m6_x + m6_w + 0.21
    edges, end_c = row(["xbuffer.xns", "xbuffer.xn2", "xbuffer.xn3"], right_x + pair_w + 0.3, gap=0.3)
    def bottom_of(name):
        return row_c - size(name)[1]

    xmc = Device("xclamp.xmc", xmc_x, bottom_of("xclamp.xmc"))
    half = TABLE["xdetect.xm5"]["w"] / 2
    left = Device("xdetect.xm5", pair_x, array_low, w=2 * half, ng=2)
    m6 = Device("xclamp.xm6", m6_x, array_low, ng=2)
    right = Device("xdetect.xm5", right_x, array_low, w=2 * half, ng=2)
    xns, xn2, xn3 = (Device(name, edges[name], bottom_of(name)) for name in ("xbuffer.xns", "xbuffer.xn2", "xbuffer.xn3"))

    # row B, pMOS over the channel, bottoms aligned; the inverters stand over their nMOS
    edges, _ = row(["xdetect.xmcx", "xdetect.xm7", "xclamp.xp1", "xbuffer.xmk", "xbuffer.xp4"], WELL_ENC, gap=0.3)
    for name, under in (("xbuffer.xps0", xns), ("xbuffer.xp2", xn2), ("xbuffer.xp3", xn3)):
        edges[name] = under.active.left
    pmos = {name: Device(name, x, row_b) for name, x in edges.items()}
    xmcx, m7, p1, xmk, xp4 = (pmos[name] for name in ("xdetect.xmcx", "xdetect.xm7", "xclamp.xp1", "xbuffer.xmk", "xbuffer.xp4"))
    xps0, xp2, xp3 = (pmos[name] for name in ("xbuffer.xps0", "xbuffer.xp2", "xbuffer.xp3"))
    width = max(end_c, xp3.active.right + WELL_ENC)
    rect(PSD, xmcx.active.left - 0.18, row_b - 0.4, xp3.active.right + 0.18, row_b + tall + 0.4)

    # row D, under the tie rail: load of slow, P2 in its own well, and a yard for M8 and the output nMOS
    xmcs = Device("xbuffer.xmcs", 0.3, rail_low - 0.85 - size("xbuffer.xmcs")[1])
    p2_h = size("xclamp.xp2")[1]
    p2 = Device("xclamp.xp2", xmcs.active.right + 2 * WELL_ENC, rail_low - 1.25 - p2_h)
    tie_y = p2.active.bottom - 0.43 - 0.78
    p2_tie = Device("tie", p2.active.left, tie_y, pcell="ntap1", w=unit(1.0), l=unit(0.78))
    rect(NWELL, p2.active.left - WELL_ENC, tie_y - WELL_ENC, p2.active.right + WELL_ENC, p2.active.top + WELL_ENC)
    yard = p2.active.right + 2 * WELL_ENC + 0.2
    xn4 = Device("xbuffer.xn4", yard, rail_low - 0.5 - size("xbuffer.xn4")[1])
    m8 = Device("xdetect.xm8", yard, xn4.active.bottom - 1.0 - size("xdetect.xm8")[1])

    # detector load, folded over the vdd well
    spec = TABLE["xdetect.xr3"]
    spare = width - 0.6
    bends = int((spare + 0.18) // (spec["w"] + 0.18)) - 1
    bends -= bends % 2                     # odd stripes put the two ends at opposite corners
    spacing = 0.18
    # l of each stripe keeps the model's length of the straight resistor in the schematic
    stripe = snap((spec["l"] - bent_length(spec["w"], 0, bends, spacing)) / (bends + 1))
    r3_low = supply_low + 0.78 + 0.6
    r3 = Device("xdetect.xr3", 0.3, r3_low, w=spec["w"], l=stripe, b=bends, ps=spacing)
    print(f"por: xdetect.xr3 drawn as rhigh w={spec['w']:g}u l={stripe:g}u b={bends}", file=sys.stderr)
    x_end, vdd_end = r3.strips[0], r3.strips[1]

    # chain, to the right of the vdd well
    rail_y = (rail_low + rail_high) / 2
    devices, frame = chain(width + WELL_GAP + 0.05, 0.5, rail_y)

    # wells and thick oxide
    top_y = max(r3.cell.dbbox().transformed(r3.trans).top, vdd_end.top) + 0.4
    rect(NWELL, 0, row_b - WELL_ENC, width, top_y)
    rect(TGO, frame.left - 0.3, frame.bottom - 0.3, frame.right + 0.3, frame.top + 0.3)
    rect(TGO, 0, 0, frame.left, supply_low + 1.08)

    # rails and their ties
    vss_rail = rect(M1, 0.2, rail_low, width - 0.1, rail_high)
    for x in range(1, int(width - 1), 4):
        Device("tie", x + 0.3, rail_low + 0.01, pcell="ptap1", w=unit(0.78), l=unit(0.78))
    vdd_rail = rect(M1, 0.2, supply_low, width - 0.2, supply_low + 0.78)
    for x in range(1, int(width - 2), 5):
        Device("tie", x + 0.3, supply_low, pcell="ntap1", w=unit(1.0), l=unit(0.78))
    rect(M1, width - 0.5, rail_low, width + 0.8, rail_high)
    via1(width + 0.5, rail_y)
    rect(M2, width + 0.35, rail_y - 0.15, frame.left, rail_y + 0.15)

    # sources to the rails
    for device, strips in ((xmcx, (0, 1)), (m7, (0,)), (p1, (0,)), (xmk, (0,)), (xp4, (0, 2)), (xp2, (0,)), (xp3, (0,))):
        for strip in strips:
            device.extend(strip, supply_low + 0.1)
    for device, strips in ((xmc, (0,)), (xns, (0,)), (xn2, (0,)), (xn3, (0,))):
        for strip in strips:
            device.extend(strip, rail_high - 0.1)
    for device, strips in ((xmcs, (0, 1)), (xn4, (0, 2))):
        for strip in strips:
            device.extend(strip, rail_low + 0.1)
    m8_source = m8.strips[1]
    rect(M1, m8_source.left, m8_source.bottom, m8_source.right, rail_low + 0.1)

    # vdd from the top of the detector load to the first chain device and the rail
    rect(M1, vdd_end.left, vdd_end.bottom, width - 0.2, vdd_end.top)
    rect(M1, width - 0.5, supply_low, width - 0.2, vdd_end.top)
    first = devices[0].tie
    rect(M1, width - 0.5, first.bottom, first.right, first.top)
    rect(M1, width - 0.5, vdd_end.bottom, width - 0.2, first.top)

    # matched pair: gate bar below, dummies tied to vss above
    pads = [left.head(1, -1), m6.head(0, -1), m6.head(1, -1), right.head(0, -1)]
    a_bar = rect(M1, pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    m6.extend(1, a_bar.top - 0.1)
    for device, gate, strip in ((left, 0, 0), (right, 1, 2)):
        pad = device.head(gate, +1)
        device.extend(strip, pad.top)
        rect(M1, min(pad.left, device.strips[strip].left), pad.bottom, max(pad.right, device.strips[strip].right), pad.top)
    foot_y = a_bar.bottom - 0.25 - TRACK / 2
    low_via = array_low + 0.25
    for device, strip in ((left, 0), (left, 1), (right, 1), (right, 2)):
        point = device.strip_via(strip, low_via)
        via1(point.x, rail_y)
        vline(point.x, point.y, rail_y)
    xmc.extend(1, foot_y - TRACK / 2)
    hline(M1, foot_y, xmc.strips[1].left, m6.strips[2].right)
    for strip in (0, 2):
        point = m6.strip_via(strip, low_via)
        via1(point.x, foot_y)
        vline(point.x, point.y, foot_y)

    # x: detector load, coupling device, pair drains, M7, cut device, release switch and pull-down, M8
    drop = x_end.left + VIA_PAD / 2
    hline(M1, x_track, drop - VIA_PAD / 2, xns.gates[0].center().x + 0.2)
    via1(drop, x_end.center().y)
    via1(drop, x_track)
    vline(drop, x_end.center().y, x_track)
    xmcx.stub(0, x_track)
    m7.stub(0, x_track)
    xmc.stub(0, x_track)
    for device, strip in ((left, 2), (right, 0)):
        device.extend(strip, x_track)
    jumper_x = max(xps0.gates[0].left, xns.gates[0].left) + CONT_SIZE / 2 + POLY_ENC
    xps0.stub(0, x_track, x=jumper_x, to=xns)
    lane_x = xp4.strips[1].center().x - 0.65     # beside the rst lane, over the dummy gate
    via1(lane_x, x_track)
    m8_drain = m8.strip_via(0)
    vline(lane_x, x_track, m8_drain.y)
    hline(M2, m8_drain.y, lane_x - VIA_PAD / 2, m8_drain.x, width=VIA_PAD)

    # slow: release switch and pull-down drains, keeper, second stage gates, its load
    hline(M1, slow_track, right.gates[0].left - 2.2, xn2.gates[0].center().x + 0.3)
    top_via, bottom_via = xps0.strip_via(1), xns.strip_via(1)
    vline(xns.strips[1].center().x, top_via.y, bottom_via.y)
    via1(xns.strips[1].center().x, slow_track)
    point = xmk.strip_via(1)
    via1(point.x, slow_track)
    vline(point.x, point.y, slow_track)
    xp2.stub(0, slow_track, to=xn2)
    slow_lane = m6.gates[1].center().x + 0.6
    via1(slow_lane, slow_track)
    # the head stops a micron short of each end, clear of the source and drain strips
    load_gate = xmcs.gates[0]
    load_pad = xmcs.head(0, +1, span=(load_gate.left + 1.0, load_gate.right - 1.0))
    load_via = pya.DPoint(load_pad.right - 0.3, load_pad.center().y)
    via1(load_via.x, load_via.y)
    vline(slow_lane, slow_track, load_via.y)
    hline(M2, load_via.y, load_via.x, slow_lane, width=VIA_PAD)

    # n2: second stage drains, keeper gate, third stage gates
    hline(M1, n2_track, xmk.gates[0].center().x - 0.2, xn3.gates[0].center().x + 0.2)
    top_via, bottom_via = xp2.strip_via(1), xn2.strip_via(1)
    vline(xn2.strips[1].center().x, top_via.y, bottom_via.y)
    via1(xn2.strips[1].center().x, n2_track)
    xmk.stub(0, n2_track)
    xp3.stub(0, n2_track, to=xn3)

    # fb: third stage drains, output gates, M8 and the output nMOS in the yard
    fb_x = xn3.strips[1].center().x
    hline(M1, fb_track, xp4.gates[0].center().x - 0.2, fb_x + 0.2)
    top_via = xp3.strip_via(1)
    via1(fb_x, fb_track)
    xn3.strip_via(1)
    for gate in (0, 1):
        xp4.stub(gate, fb_track)
    # the head of M8 meets the heads of the output nMOS in one poly plate, and stops short of its source strip
    fb_pads = [xn4.head(0, -1), xn4.head(1, -1), m8.head(0, +1, span=(m8.gates[0].left, m8.gates[0].right - 0.6))]
    rect(POLY, xn4.gates[0].left, m8.active.top + 0.2, xn4.gates[1].right, xn4.active.bottom - 0.2)
    fb_plate = rect(M1, fb_pads[0].left, fb_pads[2].bottom, fb_pads[2].right, fb_pads[0].top)
    fb_via = pya.DPoint(fb_plate.right - 0.3, fb_pads[2].center().y)
    via1(fb_via.x, fb_via.y)
    vline(fb_x, top_via.y, fb_via.y)
    hline(M2, fb_via.y, fb_via.x, fb_x, width=VIA_PAD)

    # rst: output drains
    top_via = xp4.strip_via(1)
    bottom_via = xn4.strip_via(1)
    rst_lane = vline(top_via.x, top_via.y, bottom_via.y)
    hline(M2, bottom_via.y, top_via.x, bottom_via.x, width=VIA_PAD)

    # a: clamp stack, pair gates, M7 drain
    top_via = m7.strip_via(1)
    point = m6.strip_via(1, row_c - 0.3)
    vline(point.x, top_via.y, point.y)
    hline(M2, top_via.y, top_via.x, point.x, width=VIA_PAD)
    p2_pad = p2.head(0, +1)
    p2.extend(1, p2_pad.top)
    rect(M1, p2_pad.left, p2_pad.bottom, p2.strips[1].right, p2_pad.top)
    a_x = p2_pad.center().x
    via1(a_x, p2_pad.center().y)
    via1(a_x, a_bar.center().y)
    vline(a_x, p2_pad.center().y, a_bar.center().y)

    # n1: P1 as a diode into the source and well of P2
    p1_pad = p1.head(0, -1)
    p1.extend(1, p1_pad.bottom)
    rect(M1, p1_pad.left, p1_pad.bottom, p1.strips[1].right, p1_pad.top)
    top_via = p1.strip_via(1)
    bottom_via = p2.strip_via(0)
    jog = rail_low - 0.3
    vline(top_via.x, top_via.y, jog)
    hline(M2, jog, top_via.x, bottom_via.x, width=VIA_PAD)
    vline(bottom_via.x, jog, bottom_via.y)
    source = p2.strips[0]
    rect(M1, source.left, p2_tie.strips[0].top - 0.1, source.left + 0.3, source.bottom)

    # s1: foot of the chain into the release switch
    last = devices[-1]
    start = pya.DPoint(snap(last.drain.center().x), snap(last.active.center().y))
    via1(start.x, start.y, m1=(0.36, VIA_PAD))
    over = frame.top + 0.3
    gap_x = width + 0.9
    s1_y = supply_low + 0.39
    vline(start.x, start.y, over)
    hline(M2, over, start.x, gap_x, width=VIA_PAD)
    vline(gap_x, over, s1_y)
    source = xps0.strip_via(0)
    hline(M2, s1_y, gap_x, source.x, width=VIA_PAD)
    vline(source.x, source.y, s1_y)

    # ports
    label(M1_TEXT, "vdd", vdd_rail)
    label(M1_TEXT, "vss", vss_rail)
    label(M2_TEXT, "rst", rst_lane)


def label(layer, text, box):
    top.shapes(layout.layer(*layer)).insert(pya.DText(text, box.center().x, box.center().y))


if __name__ == "__main__":
    main()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"por: wrote {GDS}", file=sys.stderr)
