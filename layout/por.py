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
    ("xclamp.xp1", "pmosHV", 4.0, 1.7, 1, "xclamp.n1 xclamp.n1 vdd vdd"),
    ("xclamp.xp2", "pmosHV", 4.0, 1.7, 1, "a a xclamp.n1 xclamp.n1"),
    ("xclamp.xm6", "nmosHV", 4.0, 1.7, 1, "a a xclamp.foot vss"),
    ("xclamp.xmc", "nmosHV", 1.0, 0.45, 1, "xclamp.foot x xclamp.cut vss"),
    ("xclamp.xmn", "nmosHV", 1.0, 0.45, 1, "xclamp.cut n2 vss vss"),
    ("xclamp.xmf1", "nmosHV", 0.6, 4.0, 1, "xclamp.foot a xclamp.bias vss"),
    ("xclamp.xmfs", "nmosHV", 2.0, 0.45, 1, "xclamp.bias fb vss vss"),
    ("xclamp.xmf2", "nmosHV", 1.0, 2.0, 1, "xclamp.foot a xclamp.drop vss"),
    ("xclamp.xmf2s", "nmosHV", 1.0, 0.45, 1, "xclamp.drop xr xclamp.bias vss"),
    ("xdetect.xr3", "rhigh", 0.5, 270.0, 1, "vdd x vdd"),
    ("xdetect.xm5", "nmosHV", 4.0, 1.7, 1, "x a vss vss"),
    ("xdetect.xm7s", "pmosHV", 2.0, 0.5, 1, "xdetect.boost xdetect.m7g vdd vdd"),
    ("xdetect.xm7", "pmosHV", 1.0, 1.0, 1, "a x xdetect.boost vdd"),
    ("xdetect.xmu", "pmosHV", 0.3, 0.5, 1, "xdetect.m7g n2 vdd vdd"),
    ("xdetect.xmd1", "nmosHV", 0.3, 0.5, 1, "xdetect.m7g n2 xdetect.md vss"),
    ("xdetect.xmd2", "nmosHV", 0.3, 10.0, 1, "xdetect.md a vss vss"),
    ("xdetect.xib", "pmosHV", 0.3, 2.0, 1, "xb x vdd vdd"),
    ("xdetect.xin", "nmosHV", 1.0, 0.5, 1, "xb x vss vss"),
    ("xdetect.xrb", "pmosHV", 0.3, 2.0, 1, "xr xb vdd vdd"),
    ("xdetect.xrn", "nmosHV", 1.0, 0.5, 1, "xr xb vss vss"),
    ("xdetect.xsa", "nmosHV", 0.3, 0.5, 1, "g xb xdetect.sample vss"),
    ("xdetect.xsf", "nmosHV", 0.3, 0.45, 1, "xdetect.sample fb a vss"),
    ("xdetect.xsd", "nmosHV", 0.3, 0.45, 1, "xdetect.sample n2 vss vss"),
    ("xdetect.xmcx", "pmosHV", 8.0, 7.0, 1, "vdd x vdd vdd"),
    ("xbuffer.xps0", "pmosHV", 0.3, 0.4, 1, "slow xr xbuffer.s1 vdd"),
    ("xbuffer.xkp", "pmosHV", 0.3, 4.0, 1, "xbuffer.s1 n2 vdd vdd"),
    ("xbuffer.xnsn", "nmosHV", 0.5, 0.45, 1, "slow n2 xbuffer.nsm vss"),
    ("xbuffer.xns", "nmosHV", 0.5, 0.45, 1, "xbuffer.nsm x vss vss"),
    ("xbuffer.xsw", "nmosHV", 0.3, 0.45, 1, "slow xr xbuffer.am vss"),
    ("xbuffer.xma1", "nmosHV", 0.5, 10.0, 1, "xbuffer.am g xbuffer.am1 vss"),
    ("xbuffer.xma2", "nmosHV", 0.5, 10.0, 1, "xbuffer.am1 g vss vss"),
    ("xbuffer.xam", "nmosHV", 0.3, 0.45, 1, "xbuffer.am xb vss vss"),
    ("xbuffer.xam1", "nmosHV", 0.3, 0.45, 1, "xbuffer.am1 xb vss vss"),
    ("xbuffer.xmcs", "nmosHV", 12.0, 10.0, 1, "vss slow vss vss"),
    ("xbuffer.xp2", "pmosHV", 1.0, 0.4, 1, "n2 slow xbuffer.pull vdd"),
    ("xbuffer.xn2", "nmosHV", 0.5, 0.45, 1, "n2 slow vss vss"),
    ("xbuffer.xp2f", "pmosHV", 2.0, 0.4, 1, "xbuffer.pull xbuffer.fbn vdd vdd"),
    ("xbuffer.xp2b", "pmosHV", 1.0, 0.4, 1, "xbuffer.pull fb vdd vdd"),
    ("xbuffer.xp2m", "pmosHV", 0.3, 3.0, 1, "xbuffer.pull xbuffer.pb vdd vdd"),
    ("xbuffer.xpr", "pmosHV", 0.3, 3.0, 1, "xbuffer.pb xbuffer.pb vdd vdd"),
    ("xbuffer.xnr", "nmosHV", 0.3, 10.0, 1, "xbuffer.pb g vss vss"),
    ("xbuffer.xpfn", "pmosHV", 0.3, 1.0, 1, "xbuffer.fbn n2 vdd vdd"),
    ("xbuffer.xnfn", "nmosHV", 1.0, 0.45, 1, "xbuffer.fbn n2 vss vss"),
    ("xbuffer.xp3", "pmosHV", 3.0, 0.4, 1, "fb n2 vdd vdd"),
    ("xbuffer.xn3", "nmosHV", 1.5, 0.45, 1, "fb n2 vss vss"),
    ("xbuffer.xmcb", "nmosHV", 3.0, 2.0, 1, "vss fb vss vss"),
    ("xbuffer.xp4", "pmosHV", 16.0, 0.4, 2, "rst fb vdd vdd"),
    ("xbuffer.xn4", "nmosHV", 8.0, 0.45, 2, "rst fb vss vss"),
]

# Low-voltage output: thick-gate inputs and default pull, thin-gate latch and output stage on vdd_lv
DEVICES += [
    ("xlvshift.xpd", "pmosHV", 0.3, 1.0, 1, "xlvshift.reset fb vdd_lv vdd_lv"),
    ("xlvshift.xnf", "nmosHV", 1.0, 0.5, 1, "xlvshift.reset fb vss vss"),
    ("xlvshift.xnn", "nmosHV", 1.0, 0.5, 1, "xlvshift.release n2 vss vss"),
    ("xlvshift.xpa", "pmos", 0.3, 1.0, 1, "xlvshift.reset xlvshift.release vdd_lv vdd_lv"),
    ("xlvshift.xpb", "pmos", 0.3, 1.0, 1, "xlvshift.release xlvshift.reset vdd_lv vdd_lv"),
    ("xlvshift.xnb", "nmos", 0.3, 0.5, 1, "xlvshift.release xlvshift.reset vss vss"),
    ("xlvshift.xpo", "pmos", 2.0, 0.13, 1, "rst_lv xlvshift.release vdd_lv vdd_lv"),
    ("xlvshift.xno", "nmos", 1.0, 0.13, 1, "rst_lv xlvshift.release vss vss"),
]

# Starved chain, as cells/make_chain.py writes it: device k from node k-1 down to node k, well on its source
CHAIN = 24
CHAIN_NODES = ["vdd"] + [f"xbuffer.xchain.n{k}" for k in range(1, CHAIN)] + ["xbuffer.s1"]
DEVICES += [(f"xbuffer.xchain.xp{k}", "pmosHV", 0.3, 2.0, 1, f"{CHAIN_NODES[k]} vss {CHAIN_NODES[k - 1]} {CHAIN_NODES[k - 1]}")
            for k in range(1, CHAIN + 1)]
TABLE = {name: dict(pcell=pcell, w=w, l=l, ng=ng, nets=nets.split()) for name, pcell, w, l, ng, nets in DEVICES}
BLOCKS = {"xclamp": "por_clamp", "xdetect": "por_detect", "xbuffer": "por_buffer", "xbuffer.xchain": "por_chain",
          "xlvshift": "por_lvshift"}

# Layers
ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, TGO, PSD, M1_TEXT, M2_TEXT, M3_TEXT = (31, 0), (44, 0), (14, 0), (8, 25), (10, 25), (30, 25)

# Rule values in um
GRID = 0.005
CONT_SIZE, CONT_GAP, POLY_ENC = 0.16, 0.18, 0.07
HEAD_CONT = 0.25          # contact on a gate head, from the Activ edge
VIA, VIA_PAD = 0.19, 0.29
WELL_ENC = 0.62           # NWell around P+ Activ and ties inside ThickGateOx
WELL_GAP = 1.8            # NWell to NWell of another net
THIN_WELL_ENC = 0.31      # NWell around P+ Activ outside ThickGateOx
OXIDE_GAP = 0.34          # ThickGateOx edge to a gate on either side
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


def via2(x, y, pad=0.4):
    """A Via1 and Via2 stack from Metal1 to Metal3, with pads large enough for the minimum area of Metal2."""
    x, y, h = snap(x), snap(y), VIA / 2
    via1(x, y, m2=pad)
    rect(VIA2, x - h, y - h, x + h, y + h)
    rect(M3, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def via2_on(x, y, pad=0.4):
    """A Via2 from a Metal2 line up to Metal3."""
    x, y, h = snap(x), snap(y), VIA / 2
    rect(VIA2, x - h, y - h, x + h, y + h)
    rect(M3, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def rect_without(layer, box, hole):
    """A rectangle with a rectangular hole, on one layer."""
    outer = pya.Region(pya.DBox(*map(snap, box)).to_itype(layout.dbu))
    inner = pya.Region(pya.DBox(*map(snap, hole)).to_itype(layout.dbu))
    top.shapes(layout.layer(*layer)).insert(outer - inner)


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

    def __init__(self, name, x, y, pcell=None, turn=0, **params):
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
        rotation = pya.DCplxTrans(1, turn, False, 0, 0)
        outline = self.region(cell, ACTIV) if pcell != "rhigh" else pya.Region(cell.bbox())
        origin = rotation * outline.bbox().to_dtype(layout.dbu)
        self.trans = pya.DCplxTrans(snap(x - origin.left), snap(y - origin.bottom)) * rotation
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        self.cell = cell
        self.active = self.boxes(ACTIV)[-1] if pcell != "rhigh" else None
        # a device on its side has its strips below and above its gate
        order = (lambda box: box.bottom) if turn else (lambda box: box.left)
        self.strips = sorted(self.boxes(M1), key=order)
        self.gates = sorted(self.boxes(POLY), key=order)

    @staticmethod
    def region(cell, layer):
        return pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))

    def boxes(self, layer):
        found = [self.trans * (pya.DBox(polygon.bbox()) * layout.dbu) for polygon in self.region(self.cell, layer).each()]
        # the thin-gate PCells carry each shape twice
        unique = {(box.left, box.bottom, box.right, box.top): box for box in found}
        return sorted(unique.values(), key=lambda box: box.area())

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

    def side_head(self, y0, y1):
        """A contacted gate head beyond the right end of the gate of a device on its side; returns its Metal1 pad."""
        edge = self.active.right
        rect(POLY, edge, y0, edge + HEAD_CONT + CONT_SIZE + POLY_ENC, y1)
        count = max(1, int((y1 - y0 - 2 * POLY_ENC + CONT_GAP) // (CONT_SIZE + CONT_GAP)))
        start = snap((y0 + y1) / 2 - (count * CONT_SIZE + (count - 1) * CONT_GAP) / 2)
        x = edge + HEAD_CONT
        for index in range(count):
            y = start + index * (CONT_SIZE + CONT_GAP)
            rect(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
        end = start + count * CONT_SIZE + (count - 1) * CONT_GAP
        return rect(M1, x - 0.06, start - 0.05, x + CONT_SIZE + 0.14, end + 0.05)

    def narrow_head(self, side):
        """A contacted pad on a gate too short for a contact, clear of the Activ edge; returns its contact centre."""
        box = self.gates[0]
        edge = self.active.top if side > 0 else self.active.bottom
        size = CONT_SIZE + 2 * POLY_ENC
        near = edge + side * 0.18
        far = near + side * size
        x = box.center().x
        rect(POLY, x - size / 2, near, x + size / 2, far)
        y = (near + far) / 2
        rect(CONT, x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)
        return pya.DPoint(snap(x), snap(y))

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

    # floor plan, from the bottom: load of slow under the delay device and the output stage, vss rail,
    # foot bias under the pair and the assert devices beside it, nMOS row, channel, pMOS row, vdd rail,
    # coupling device and detector load; the chain to the right
    xmcs = Device("xbuffer.xmcs", 0.6, 0.55, turn=90)
    delay_low = xmcs.active.top + 0.62
    # the output pMOS stands on the vdd bar, with the output nMOS beside it up to the rail
    xp4_low = 0.96
    xn4_low = xp4_low + size("xbuffer.xp4")[1] + 0.74
    rail_low = xn4_low + size("xbuffer.xn4")[1] + 0.55
    rail_high = rail_low + 0.8
    rail_y = (rail_low + rail_high) / 2
    # the sample switches stand in a band over the rail, heads down, under the foot bias
    sample_low = rail_high + 0.85
    foot_top = rail_high + 1.0 + TABLE["xclamp.xmfs"]["w"]
    foot_y = foot_top + 0.25 + TRACK / 2
    array_low = foot_y + TRACK / 2 + 0.25 + 0.55
    row_c = array_low + TABLE["xdetect.xm5"]["w"] / 2
    # x keeps a wider gap to the track above it, whose coupling adds to its load
    order = ["x", "n2", "xr", "xb", "slow", "fb", "m7g"]
    tracks = {net: row_c + 0.8 + TRACK / 2 + index * (TRACK + TRACK_GAP) + (0.25 if index else 0)
              for index, net in enumerate(order)}
    row_b = tracks[order[-1]] + TRACK / 2 + 0.8
    supply_low = row_b + size("xbuffer.xp3")[1] + 0.43
    band_low = supply_low + 0.78 + 0.6

    # row C, nMOS under the channel, tops aligned
    # the pair in three islands: dummy and half of M5, M6 in two fingers, half of M5 and dummy
    def bottom_of(name):
        return row_c - size(name)[1]

    xmn = Device("xclamp.xmn", 0.3, bottom_of("xclamp.xmn"))
    xmc = Device("xclamp.xmc", xmn.active.right + 0.3, bottom_of("xclamp.xmc"))
    left = Device("xdetect.xm5", xmc.active.right + 0.3, array_low, ng=2)
    m6 = Device("xclamp.xm6", left.active.right + 0.21, array_low, ng=2)
    right = Device("xdetect.xm5", m6.active.right + 0.21, array_low, ng=2)
    names_c = ["xdetect.xin", "xbuffer.xns", "xbuffer.xnsn", "xbuffer.xsw", "xbuffer.xam", "xdetect.xmd1",
               "xbuffer.xn2", "xbuffer.xn3", "xdetect.xrn"]
    edges, _ = row(names_c, right.active.right + 0.3, gap=0.3)
    xin, xns, xnsn, xsw, xam, xmd1, xn2, xn3, xrn = (Device(name, edges[name], bottom_of(name)) for name in names_c)

    # foot bias on a stand under the pair, tops aligned: its two devices under the halves of M5, either side of M6,
    # and their switches under the gates that their lanes cross; the sample switch at the end of the gate bar
    fb_lane = left.gates[0].center().x
    xmfs = Device("xclamp.xmfs", fb_lane - size("xclamp.xmfs")[0] / 2, foot_top - 2.0)
    xmf1 = Device("xclamp.xmf1", xmfs.active.right + 0.3, foot_top - size("xclamp.xmf1")[1])
    xmf2s = Device("xclamp.xmf2s", xmf1.active.right + 0.3, foot_top - 1.0)
    xr_lane = xmf2s.gates[0].center().x
    xmf2 = Device("xclamp.xmf2", xmf2s.active.right + 0.3, foot_top - size("xclamp.xmf2")[1])
    xsa = Device("xdetect.xsa", xmf2.active.right + 0.45, foot_top - 0.3)
    xsf = Device("xdetect.xsf", 5.4, sample_low)
    xsd = Device("xdetect.xsd", xsf.active.right + 0.32, sample_low)

    # assert devices beside the pair, one over the other with their heads facing, and the clamp of their
    # middle node under the second inverter's nMOS, whose gate it shares
    assert_x = xsa.active.right + 0.45
    # the ties of the rail keep pSD.j1 from the gate of the lower one
    xma2 = Device("xbuffer.xma2", assert_x, rail_high + 0.5)
    xma1 = Device("xbuffer.xma1", assert_x, xma2.active.top + 0.74)
    xam1 = Device("xbuffer.xam1", xrn.gates[0].left - 0.34, xma2.active.bottom)
    # reference of the released pull-up over them, on the same gate
    xnr = Device("xbuffer.xnr", assert_x + 0.75, xma1.active.top + 0.91)

    # row B, pMOS over the channel, bottoms aligned; inverters stand over their nMOS where they fit,
    # the release switch shares its gate with the assert switch, and the keeper stands beside it on s1
    xrb = Device("xdetect.xrb", xr_lane - size("xdetect.xrb")[0] + 0.15, row_b)
    xib = Device("xdetect.xib", xrb.active.left - 0.3 - size("xdetect.xib")[0], row_b)
    m7 = Device("xdetect.xm7", m6.gates[1].right - 0.5, row_b)
    m7s = Device("xdetect.xm7s", m7.active.right + 0.3, row_b)
    xps0 = Device("xbuffer.xps0", xsw.gates[0].right - 0.74, row_b)
    xkp = Device("xbuffer.xkp", xps0.active.left - 0.3 - size("xbuffer.xkp")[0], row_b)
    xmu = Device("xdetect.xmu", xmd1.active.left, row_b)
    xp2 = Device("xbuffer.xp2", xn2.active.right - size("xbuffer.xp2")[0], row_b)
    xp3 = Device("xbuffer.xp3", xn3.active.right - size("xbuffer.xp3")[0], row_b)
    # the reset pull-up of the second stage and the pMOS of its switch at the left end, the switch's nMOS
    # under the cut device's n2 switch, whose gate it shares
    xp2f = Device("xbuffer.xp2f", WELL_ENC + 0.3, row_b)
    xpfn = Device("xbuffer.xpfn", xp2f.active.right + 0.3, row_b)
    xnfn = Device("xbuffer.xnfn", xmn.active.left, xmn.active.bottom - 1.0 - size("xbuffer.xnfn")[1])
    # the reset pull-up on fb at the right end
    xp2b = Device("xbuffer.xp2b", xp3.active.right + 0.3, row_b)
    rect(PSD, xib.active.left - 0.18, row_b - 0.4, xp2b.active.right + 0.18, row_b + size("xbuffer.xp3")[1] + 0.4)
    rect(PSD, xp2f.active.left - 0.18, row_b - 0.4, xpfn.active.right + 0.18, row_b + size("xbuffer.xp2f")[1] + 0.4)
    # released pull-up over the keeper: the mirror's diode below, its output above
    xpr = Device("xbuffer.xpr", 17.8, row_b + 0.9)
    xp2m = Device("xbuffer.xp2m", xpr.active.left, xpr.active.top + 0.8)

    # coupling device and detector load over the vdd well; the x end of the load meets the head of the coupling device
    xmcx = Device("xdetect.xmcx", WELL_ENC, band_low + 0.55)
    spec = TABLE["xdetect.xr3"]
    bends, spacing = 30, 0.18
    # l of each stripe keeps the model's length of the straight resistor in the schematic
    stripe = snap((spec["l"] - bent_length(spec["w"], 0, bends, spacing)) / (bends + 1))
    r3 = Device("xdetect.xr3", xmcx.active.right + WELL_ENC + 0.3, band_low, w=spec["w"], l=stripe, b=bends, ps=spacing)
    print(f"por: xdetect.xr3 drawn as rhigh w={spec['w']:g}u l={stripe:g}u b={bends}", file=sys.stderr)
    x_end, vdd_end = r3.strips[0], r3.strips[1]
    width = r3.cell.dbbox().transformed(r3.trans).right + 0.3

    # region under the vss rail: P2 in its own well on n1, then P1 and the output stage in a well on vdd,
    # and the delay device over them, its drain under the enable pull-down and its gate under the lane of a
    p2_top = delay_low - 2 * WELL_ENC
    p2 = Device("xclamp.xp2", xmcs.active.right + 2 * WELL_ENC + 0.11, p2_top - size("xclamp.xp2")[1])
    tie_y = p2.active.bottom - 0.43 - 0.78
    p2_tie = Device("tie", p2.active.left, tie_y, pcell="ntap1", w=unit(1.0), l=unit(0.78))
    rect(NWELL, p2.active.left - WELL_ENC, tie_y - WELL_ENC, p2.active.right + WELL_ENC, p2.active.top + WELL_ENC)
    well_left = p2.active.right + WELL_ENC + WELL_GAP
    p1 = Device("xclamp.xp1", well_left + WELL_ENC, p2.active.bottom)
    # the heads of the output pMOS and nMOS face each other at one height, joined on Metal1
    xp4 = Device("xbuffer.xp4", p1.active.right + 0.3, xp4_low)
    xn4 = Device("xbuffer.xn4", xp4.active.right + 2 * WELL_ENC, xn4_low)
    vdd_tie = Device("tie", p1.active.left + 0.2, p1.active.bottom - 0.43 - 0.78, pcell="ntap1", w=unit(1.0), l=unit(0.78))
    rect(NWELL, well_left, xp4.active.bottom - WELL_ENC, xp4.active.right + WELL_ENC, p1.active.top + WELL_ENC)
    xmcb = Device("xbuffer.xmcb", xn4.active.right + 0.4, xn4.active.bottom + 0.9)
    xmd2 = Device("xdetect.xmd2", xmd1.strips[0].center().x - size("xdetect.xmd2")[0] + 0.15, delay_low)

    # chain, to the right of the vdd well
    devices, frame = chain(width + WELL_GAP + 0.05, 0.5, rail_y)

    # wells and thick oxide
    top_y = max(r3.cell.dbbox().transformed(r3.trans).top, vdd_end.top) + 0.4
    rect(NWELL, 0, row_b - WELL_ENC, width, top_y)
    rect(TGO, frame.left - 0.3, frame.bottom - 0.3, frame.right + 0.3, frame.top + 0.3)
    # the low-voltage devices sit in a hole of the thick oxide under the output stage of vdd_lv
    hole = (24.55, 0, 31.0, 4.2)
    rect_without(TGO, (0, 0, frame.left, supply_low + 1.08), hole)
    rect(TGO, 0, supply_low, xmcx.active.right + WELL_ENC, xmcx.active.top + WELL_ENC)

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

    # vss under the right part of row C, a line to the rail at the right edge
    line_y = row_c - size("xbuffer.xn3")[1] - 0.45
    hline(M1, line_y, right.strips[2].left, width - 0.3, width=0.3)
    rect(M1, width - 0.6, rail_high - 0.1, width - 0.3, line_y)

    # sources to the rails
    for device in (xib, xrb, xkp, xmu, xp3, xp2f):
        device.extend(0, supply_low + 0.1)
    for device in (xpfn, xpr, xp2m, xp2b):
        device.extend(1, supply_low + 0.1)
    m7s.extend(1, supply_low + 0.1)
    for device in (xmn, xmfs, xma2):
        device.extend(0, rail_high - 0.1)
    xam1.extend(1, rail_high - 0.1)
    for device in (xin, xns, xn2, xn3, xrn):
        device.extend(0, line_y)
    xam.extend(1, line_y)
    for strip in (0, 2):
        xn4.extend(strip, rail_low + 0.1)
    xmd2.extend(0, rail_low + 0.1)

    # load of slow to vss by the left edge
    column = rect(M1, 0.15, xmcs.strips[0].bottom, 0.45, rail_low + 0.1)
    for strip in xmcs.strips:
        rect(M1, column.left, strip.bottom, strip.left + 0.3, strip.top)

    # vdd from the top of the detector load to the first chain device and the rail
    rect(M1, vdd_end.left, vdd_end.bottom, width - 0.2, vdd_end.top)
    rect(M1, width - 0.5, supply_low, width - 0.2, vdd_end.top)
    first = devices[0].tie
    rect(M1, width - 0.5, first.bottom, first.right, first.top)
    rect(M1, width - 0.5, vdd_end.bottom, width - 0.2, first.top)

    # coupling device to vdd, one strip down to the rail and the other over its top
    xmcx.extend(0, supply_low + 0.1)
    over = xmcx.active.top + 0.3
    xmcx.extend(0, over + 0.3)
    xmcx.extend(1, over + 0.3)
    rect(M1, xmcx.strips[0].left, over, xmcx.strips[1].right, over + 0.3)

    # vdd under the region: a bar under P1 and the output pMOS, fed from the rail on Metal3
    vdd_bar_y = xp4.active.bottom - 0.4
    for device, strips in ((p1, (0,)), (xp4, (0, 2))):
        for strip in strips:
            device.extend(strip, vdd_bar_y - 0.15)
    rect(M1, p1.strips[0].left, vdd_bar_y - 0.15, xp4.strips[2].right, vdd_bar_y + 0.15)
    rect(M1, p1.strips[0].left, vdd_tie.strips[0].bottom, vdd_tie.strips[0].right, vdd_tie.strips[0].top)
    strap_x = p1.active.left + 0.6
    via2(strap_x, vdd_bar_y)
    via2(strap_x, supply_low + 0.39)
    rect(M3, strap_x - 0.3, vdd_bar_y, strap_x + 0.3, supply_low + 0.39)

    # matched pair: gate bar below, dummies tied to vss above
    pads = [left.head(1, -1), m6.head(0, -1), m6.head(1, -1), right.head(0, -1)]
    a_bar = rect(M1, pads[0].left, pads[0].bottom, xsa.strips[0].right + 0.05, pads[0].top)
    m6.extend(1, a_bar.top - 0.1)
    for device, gate, strips in ((left, 0, (0, 1)), (right, 1, (1, 2))):
        pad = device.head(gate, +1)
        for strip in strips:
            device.extend(strip, pad.top)
        rect(M1, device.strips[strips[0]].left, pad.bottom, device.strips[strips[1]].right, pad.top)
    low_via = array_low + 0.25
    point = left.strip_via(0, low_via)
    via1(point.x, rail_y)
    vline(point.x, point.y, rail_y)
    for strip in (0, 2):
        point = m6.strip_via(strip, low_via)
        via1(point.x, foot_y)
        vline(point.x, point.y, foot_y)

    # foot: M6 sources, cut device and the foot bias devices
    hline(M1, foot_y, xmc.strips[1].left, xmf2.strips[1].right)
    xmc.extend(1, foot_y - TRACK / 2)
    xmf1.extend(0, foot_y + TRACK / 2)
    xmf2.extend(1, foot_y + TRACK / 2)
    # their gates reach up into the heads of M5, which carry a; no contact of their own
    for device, half in ((xmf1, left.gates[1]), (xmf2, right.gates[0])):
        middle = (max(device.gates[0].left, half.left) + min(device.gates[0].right, half.right)) / 2
        rect(POLY, middle - 0.15, device.active.top, middle + 0.15, a_bar.center().y)

    # cut, bias and drop between the foot devices
    rect(M1, xmn.strips[1].left, row_c - 0.6, xmc.strips[0].right, row_c - 0.3)
    bias_y = xmf1.active.bottom - 0.4
    xmfs.extend(1, bias_y - TRACK / 2)
    xmf1.extend(1, bias_y - TRACK / 2)
    hline(M1, bias_y, xmfs.strips[1].left, xmf1.strips[1].right)
    rect(M1, xmf1.strips[1].left, foot_top - 0.45, xmf2s.strips[0].right, foot_top - 0.15)
    rect(M1, xmf2s.strips[1].left, foot_top - 0.8, xmf2.strips[0].right, foot_top - 0.5)

    # x: detector load, coupling device, pair drains, M7, cut device, first inverter, pull-down
    drop = x_end.left + VIA_PAD / 2
    x_track = tracks["x"]
    hline(M1, x_track, xmc.gates[0].center().x - 0.2, xns.gates[0].center().x + 0.2)
    via1(drop, x_end.center().y)
    via1(drop, x_track)
    vline(drop, x_end.center().y, x_track)
    cap_pad = xmcx.head(0, -1, span=(xmcx.gates[0].right - 1.5, xmcx.gates[0].right))
    cap_via = drop - 0.7
    rect(M1, cap_pad.left, cap_pad.bottom, cap_via + VIA_PAD / 2, cap_pad.top)
    via1(cap_via, cap_pad.center().y)
    hline(M2, cap_pad.center().y, cap_via, drop, width=VIA_PAD)
    for device, strip in ((left, 2), (right, 0)):
        device.extend(strip, x_track)
    for device in (m7, xmc, xib, xin, xns):
        device.stub(0, x_track)

    # n2: second stage drains, cut path, keeper, pull-down of slow, boost enable, third stage
    n2_track = tracks["n2"]
    hline(M1, n2_track, xmn.gates[0].center().x - 0.2, xn3.gates[0].center().x + 0.2)
    xmn.stub(0, n2_track)
    for upper, lower in ((xkp, xnsn), (xmu, xmd1), (xp3, xn3)):
        jumper(upper, lower, n2_track)
    through(xp2, xn2, 1, n2_track)

    # slow: release switch, pull-downs, second stage gates, its load
    slow_track = tracks["slow"]
    slow_lane = xmcs.active.right + 0.33
    hline(M1, slow_track, slow_lane - VIA_PAD / 2, xn2.gates[0].center().x + 0.2)
    rect(M1, xnsn.strips[1].left, row_c - 0.4, xsw.strips[0].right, row_c - 0.1)
    lane(xsw, 0, slow_track)
    lane(xps0, 1, slow_track)
    jumper(xp2, xn2, slow_track)
    load_pad = xmcs.side_head(xmcs.gates[0].top - 1.4, xmcs.gates[0].top - 0.2)
    via1(slow_lane, load_pad.top - VIA_PAD / 2 - 0.05)
    via1(slow_lane, slow_track)
    vline(slow_lane, load_pad.top - VIA_PAD / 2 - 0.05, slow_track)

    # xr: second inverter drains, release switch, switch of the assert path, second foot switch
    xr_track = tracks["xr"]
    hline(M1, xr_track, xr_lane - VIA_PAD / 2, xrn.strips[1].right)
    lane(xrn, 1, xr_track)
    jumper(xps0, xsw, xr_track)
    pad = xmf2s.head(0, -1)
    point = xrb.strip_via(1)
    via1(xr_lane, pad.center().y)
    via1(xr_lane, xr_track)
    vline(xr_lane, pad.center().y, point.y)

    # xb: first inverter drains, second inverter gates, clamps of the assert path, sample switch
    xb_track = tracks["xb"]
    sample_lane = xsa.gates[0].center().x
    hline(M1, xb_track, xib.strips[1].center().x - VIA_PAD / 2, xrn.gates[0].center().x + 0.2)
    lane(xib, 1, xb_track)
    lane(xin, 1, xb_track)
    for device in (xam, xrn):
        device.stub(0, xb_track)
    xrb.stub(0, xb_track, x=xrb.gates[0].left + 0.3)
    jumper(xrn, xam1, None)
    pad = xsa.head(0, +1)
    via1(sample_lane, pad.center().y)
    via1(sample_lane, xb_track)
    vline(sample_lane, pad.center().y, xb_track)

    # fb: third stage drains, foot switch, output stage
    fb_track = tracks["fb"]
    hline(M1, fb_track, fb_lane - VIA_PAD / 2, xp2b.gates[0].center().x + 0.2)
    xp2b.stub(0, fb_track)
    top_via = xp3.strip_via(1)
    xn3.strip_via(1)
    via1(top_via.x, fb_track)
    pad = pad_fb = xmfs.head(0, -1)
    via1(fb_lane, pad.center().y)
    via1(fb_lane, fb_track)
    vline(fb_lane, pad.center().y, fb_track)
    upper_pad, lower_pad = xp4.head(0, +1), xn4.head(0, -1)
    xp4.head(1, +1)
    fb_bar = rect(M1, upper_pad.left, upper_pad.bottom, top_via.x + VIA_PAD / 2, upper_pad.top)
    xn4.head(1, -1)
    rect(M1, lower_pad.left, lower_pad.bottom, xn4.gates[1].right - 0.02, lower_pad.top)
    via1(top_via.x, fb_bar.center().y)
    vline(top_via.x, top_via.y, fb_bar.center().y)

    # m7g: boost enable drains, boost switch gate
    m7g_track = tracks["m7g"]
    hline(M1, m7g_track, m7s.gates[0].center().x - 0.2, xmu.strips[1].right)
    m7s.stub(0, m7g_track)
    through(xmu, xmd1, 1, m7g_track)

    # boost between M7 and its switch; nsm between the two pull-downs of slow; s1 between the keeper and the switch
    rect(M1, m7.strips[1].left, row_b + 0.35, m7s.strips[0].right, row_b + 0.65)
    rect(M1, xnsn.strips[0].left, row_c - 0.4, xns.strips[1].right, row_c - 0.1)
    rect(M1, xkp.strips[1].left, row_b + 0.05, xps0.strips[0].right, row_b + 0.25)

    # a: M7 drain, pair gates, sample switch, then down from the bar to the delay device and P2
    point = m7.strip_via(0)
    via1(point.x, a_bar.center().y)
    vline(point.x, point.y, a_bar.center().y)
    p2_pad = p2.head(0, +1)
    p2.extend(1, p2_pad.top)
    rect(M1, p2_pad.left, p2_pad.bottom, p2.strips[1].right, p2_pad.top)
    a_x = xsa.strips[0].right - 0.15
    delay_pad = xmd2.head(0, +1, span=(a_x - 0.25, a_x + 0.45))
    for y in (p2_pad.center().y, delay_pad.center().y, a_bar.center().y):
        via1(a_x, y)
    vline(a_x, p2_pad.center().y, a_bar.center().y)

    # g: sample switch to the gates of the assert devices, on Metal1 beside the pair and clear of the switching lanes
    span = (xma2.gates[0].left, xma2.gates[0].left + 0.7)
    hold_pad = xma2.head(0, +1, span=span)
    rect(POLY, span[0], xma2.active.top, span[1], xma1.active.bottom)
    xsa.extend(1, hold_pad.bottom)
    rect(M1, xsa.strips[1].left, hold_pad.bottom, hold_pad.right, hold_pad.top)

    # sample: the two switches joined in the band, then on Metal3 to the sample switch, whose source strip runs down
    rect(M1, xsf.strips[1].left, xsf.active.bottom, xsd.strips[0].right, xsf.active.top)
    sample_y = xsf.active.top + 0.25
    start = xsf.strips[1].center().x
    rect(M1, start - VIA_PAD / 2, xsf.active.top - 0.1, start + VIA_PAD / 2, sample_y)
    via2(start, sample_y)
    turn_x = xsa.strips[0].left - 0.6
    via2(turn_x, sample_y)
    rect(M3, start - 0.2, sample_y - 0.2, turn_x + 0.2, sample_y + 0.2)
    xsa.extend(0, sample_y - 0.15)
    rect(M1, turn_x - VIA_PAD / 2, sample_y - 0.15, xsa.strips[0].right, sample_y + 0.15)
    xsd.extend(1, rail_high - 0.1)

    # a to the switch on fb, from the bar down a lane of its own
    point = xsf.strips[0].center()
    xsf.extend(0, sample_low + 0.75)
    via1(point.x, sample_low + 0.6)
    via1(point.x, a_bar.center().y)
    vline(point.x, sample_low + 0.6, a_bar.center().y)

    # fb down the foot switch's lane to the switch on fb; n2 down a lane of its own to the switch on n2
    head = xsf.head(0, -1)
    via1(head.center().x, head.center().y)
    vline(fb_lane, head.center().y, pad_fb.center().y)
    hline(M2, head.center().y, fb_lane, head.center().x, width=VIA_PAD)
    head = xsd.head(0, -1)
    via1(head.center().x, head.center().y)
    via1(head.center().x, n2_track)
    vline(head.center().x, head.center().y, n2_track)

    # pull: the two reset pull-ups, the released pull-up and the source of the second stage's pMOS, on Metal3
    # over the row with a step down to Metal2 under the vdd strap
    pull_y = supply_low - 0.65
    ends = []
    for device, strip in ((xp2f, 1), (xp2m, 0), (xp2, 0), (xp2b, 0)):
        x = device.strips[strip].center().x
        device.extend(strip, pull_y + 0.2)
        via2(x, pull_y)
        ends.append(x)
    hop = (strap_x - 0.75, strap_x + 0.75)
    for x in hop:
        via2_on(x, pull_y)
    rect(M3, ends[0] - 0.2, pull_y - 0.2, hop[0] + 0.2, pull_y + 0.2)
    hline(M2, pull_y, hop[0] - 0.2, hop[1] + 0.2, width=0.4)
    rect(M3, hop[1] - 0.2, pull_y - 0.2, ends[-1] + 0.2, pull_y + 0.2)

    # fbn: drains of the switch, up a lane of its own from the nMOS to the gate of the reset pull-up
    jumper(xmn, xnfn, None)
    xpfn.stub(0, n2_track)
    fbn_pad = xp2f.head(0, -1)
    xpfn.extend(0, fbn_pad.bottom)
    rect(M1, fbn_pad.left, fbn_pad.bottom, xpfn.strips[0].right, fbn_pad.top)
    point = xnfn.strip_via(1)
    via1(point.x, fbn_pad.center().y)
    vline(point.x, point.y, fbn_pad.center().y)

    # pb: the mirror's diode through a contact on the poly that joins the two gates, and up a lane
    # from the reference beside the assert devices, whose gate it shares
    middle = (xpr.active.top + xp2m.active.bottom) / 2
    x = jumper(xp2m, xpr, None)
    rect(CONT, x - CONT_SIZE / 2, middle - CONT_SIZE / 2, x + CONT_SIZE / 2, middle + CONT_SIZE / 2)
    xpr.extend(0, middle + CONT_SIZE / 2 + 0.07)
    rect(M1, xpr.strips[0].left, middle - CONT_SIZE / 2 - 0.07, x + CONT_SIZE / 2 + 0.05, middle + CONT_SIZE / 2 + 0.07)
    overlap = (max(xma1.gates[0].left, xnr.gates[0].left), min(xma1.gates[0].right, xnr.gates[0].right))
    rect(POLY, overlap[0], xma1.active.top, overlap[0] + 0.5, xnr.active.bottom)
    point = xnr.strip_via(0)
    top_y = (xpr.active.top + xpr.active.bottom) / 2
    via1(point.x, top_y)
    vline(point.x, point.y, top_y)
    rect(M1, point.x, xpr.active.bottom, xpr.strips[0].right, xpr.active.top)
    xnr.extend(1, line_y)

    # fb load: both strips to the rail, its gate down to the bar of the output stage
    for strip in (0, 1):
        xmcb.extend(strip, rail_low + 0.1)
    load_pad = xmcb.head(0, -1)
    rect(M1, load_pad.left, fb_bar.bottom, load_pad.left + 0.4, load_pad.top)

    # am1: the two assert devices and their middle clamp
    rect(M1, xma2.strips[1].left, xma2.active.bottom, xma2.strips[1].right, xma1.active.top)
    rect(M1, xma2.strips[1].left, xam1.active.bottom + 0.05, xam1.strips[0].right, xam1.active.top - 0.05)

    # am: assert switch and clamp to the drain of the assert devices, on Metal2 above them
    rect(M1, xsw.strips[1].left, row_c - 0.3, xam.strips[0].right, row_c - 0.05)
    point = xsw.strip_via(1)
    drain = xma1.strip_via(0)
    over_y = xma1.active.top + 0.45
    vline(point.x, point.y, over_y)
    hline(M2, over_y, drain.x, point.x, width=VIA_PAD)
    vline(drain.x, drain.y, over_y)

    # md: boost enable pull-down straight down to the enable delay
    point = xmd1.strip_via(0)
    drain = xmd2.strip_via(1)
    vline(point.x, point.y, drain.y)

    # n1: P1 as a diode into the source and well of P2
    p1_pad = p1.head(0, +1)
    p1.extend(1, p1_pad.top)
    rect(M1, p1_pad.left, p1_pad.bottom, p1.strips[1].right, p1_pad.top)
    top_via = p1.strip_via(1)
    bottom_via = p2.strip_via(0, top_via.y)
    hline(M2, top_via.y, bottom_via.x, top_via.x, width=VIA_PAD)
    source = p2.strips[0]
    rect(M1, source.left, p2_tie.strips[0].top - 0.1, source.left + 0.3, source.bottom)

    # rst: output drains
    top_via = xp4.strip_via(1, xp4.active.bottom + 1.0)
    bottom_via = xn4.strip_via(1, xn4.active.bottom + 1.6)
    rst_lane = vline(top_via.x, top_via.y, bottom_via.y)
    hline(M2, bottom_via.y, top_via.x, bottom_via.x, width=VIA_PAD)

    # s1: foot of the chain into the release switch and the keeper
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

    # low-voltage output beside the output stage
    vss_pin, rst_lv_pin, vdd_lv_pin = low_voltage(hole, n2=(xp2.strips[1].center().x, n2_track),
                                                  fb=(xp3.strips[1].center().x, fb_bar.center().y), rail_y=rail_y)

    # ports, each on Metal2 or Metal3 down to the bottom edge
    rst_pin = rect(M2, rst_lane.left, 0, rst_lane.right, rst_lane.bottom + 0.1)
    vdd_pin = rect(M3, strap_x - 0.3, 0, strap_x + 0.3, vdd_bar_y)
    label(M3_TEXT, "vdd", pin_end(vdd_pin))
    label(M3_TEXT, "vss", pin_end(vss_pin))
    label(M2_TEXT, "rst", pin_end(rst_pin))
    label(M2_TEXT, "vdd_lv", pin_end(vdd_lv_pin))
    label(M2_TEXT, "rst_lv", pin_end(rst_lv_pin))


def low_voltage(hole, n2, fb, rail_y):
    """The low-voltage output, its thin-gate devices inside the hole of the thick oxide; returns the pin lines."""
    x0 = 25.2
    hole_top = hole[3]

    # nMOS column: output, latch, substrate tie, then the thick-gate inputs over the hole
    xno = Device("xlvshift.xno", x0, 0.9)
    tie = Device("tie", x0, 2.31, pcell="ptap1", w=unit(0.78), l=unit(0.78))
    xnb = Device("xlvshift.xnb", x0, 3.5)
    xnf = Device("xlvshift.xnf", x0, 5.0)
    xnn = Device("xlvshift.xnn", x0, 7.3)

    # pMOS in one well on vdd_lv: output, latch pull-ups, tie, and the default pull in thick oxide
    well_left = 27.0
    xpo = Device("xlvshift.xpo", well_left + THIN_WELL_ENC, 0.9)
    xpa = Device("xlvshift.xpa", 28.6, 0.9)
    xpb = Device("xlvshift.xpb", well_left + THIN_WELL_ENC, 3.5)
    well_tie = Device("tie", 29.4, 1.6, pcell="ntap1", w=unit(1.0), l=unit(0.78))
    xpd = Device("xlvshift.xpd", 28.0, 5.7)
    rect(NWELL, well_left, 0.5, 30.8, xpd.active.top + WELL_ENC)
    rect(PSD, xpo.active.right, xpa.active.bottom - 0.3, xpa.active.left, xpa.active.top + 0.3)
    assert xpd.active.bottom - OXIDE_GAP >= hole_top and xnf.active.bottom - OXIDE_GAP >= hole_top

    # vss: sources and tie on a Metal2 spine, up to the rail on Metal3
    spine_x = xno.strips[0].center().x
    points = [xno.strip_via(0), xnb.strip_via(0), xnf.strip_via(0), xnn.strip_via(0)]
    via1(spine_x, tie.active.center().y)
    vline(spine_x, points[0].y, points[-1].y)
    via2_on(spine_x, tie.active.center().y)
    via2(spine_x, rail_y)
    vss_pin = rect(M3, spine_x - 0.2, 0, spine_x + 0.2, rail_y)

    # release: gates of the output stage and of the first pull-up, on a bar under the row
    pads = [xno.narrow_head(-1), xpo.narrow_head(-1)]
    xpa_pad = xpa.head(0, -1)
    gate_bar = rect(M1, pads[0].x - 0.13, xpa_pad.bottom + 0.02, xpa_pad.right, xpa_pad.top)
    release_x = xnb.strips[1].center().x
    # kept short of the gate bar above, which wide-line spacing holds 0.22 um away
    drain_bar = rect(M1, xnb.strips[1].left, xnb.active.bottom, xpb.strips[0].right, xnb.active.top - 0.03)
    via1(release_x, gate_bar.center().y)
    via1(release_x, drain_bar.center().y)
    top_point = xnn.strip_via(1)
    vline(release_x, gate_bar.center().y, top_point.y)

    # rst_lv: output drains, then down to the edge
    rst_lv_bar = rect(M1, xno.strips[1].left, 1.25, xpo.strips[0].right, 1.55)
    rst_lv_x = 27.0
    via1(rst_lv_x, rst_lv_bar.center().y)
    rst_lv_pin = rect(M2, rst_lv_x - VIA_PAD / 2, 0, rst_lv_x + VIA_PAD / 2, rst_lv_bar.center().y + VIA_PAD / 2)

    # vdd_lv: sources, well tie and default pull, down to the edge
    spine = rect(M1, xpa.strips[0].left, xpa.active.bottom, xpb.strips[1].right, xpb.active.top)
    rect(M1, xpo.strips[1].left, 2.4, spine.right, 2.7)
    tie_bar = rect(M1, spine.left, 1.85, well_tie.active.left + 0.3, 2.15)
    vdd_lv_x = xpd.strips[1].center().x
    top_point = xpd.strip_via(1)
    via1(vdd_lv_x, tie_bar.center().y)
    vdd_lv_pin = rect(M2, vdd_lv_x - VIA_PAD / 2, 0, vdd_lv_x + VIA_PAD / 2, top_point.y + VIA_PAD / 2)

    # reset: latch gates on a bar over the upper row, the first pull-up, and the inputs
    heads = [xnb.head(0, +1), xpb.head(0, +1)]
    reset_x = xpa.strips[1].center().x
    head_bar = rect(M1, heads[0].left, heads[0].bottom, reset_x + VIA_PAD / 2 + 0.05, heads[0].top)
    bottom_point = xpa.strip_via(1)
    via1(reset_x, head_bar.center().y)
    vline(reset_x, bottom_point.y, head_bar.center().y)
    input_bar = rect(M1, xnf.strips[1].left, 5.25, xpd.strips[0].right, 5.55)
    xpd.extend(0, input_bar.bottom)
    via1(rst_lv_x, head_bar.center().y)
    via1(rst_lv_x, input_bar.center().y)
    vline(rst_lv_x, head_bar.center().y, input_bar.center().y)

    # fb: the input and the default pull, from the bar of the output stage
    heads = [xnf.head(0, +1), xpd.head(0, +1)]
    fb_bar = rect(M1, heads[0].left, heads[0].bottom, heads[1].right, heads[0].top)
    via1(fb[0], fb[1])
    via1(fb[0], fb_bar.center().y)
    vline(fb[0], fb_bar.center().y, fb[1])

    # n2: down from its track on Metal3 to the release input
    head = xnn.head(0, +1)
    via2(n2[0], head.center().y)
    rect(M1, head.left, head.bottom, n2[0], head.top)
    via2_on(n2[0], n2[1])
    rect(M3, n2[0] - 0.2, head.center().y, n2[0] + 0.2, n2[1])
    return vss_pin, rst_lv_pin, vdd_lv_pin


def pin_end(box):
    """A label point just inside the bottom end of a pin line."""
    return pya.DBox(box.left, box.bottom, box.right, box.bottom + 0.4)


def jumper(upper, lower, y):
    """One gate poly from a device down to the one under it, contacted on the track at y if there is one."""
    x = max(upper.gates[0].left, lower.gates[0].left) + CONT_SIZE / 2 + POLY_ENC
    if y is None:
        half = CONT_SIZE / 2 + POLY_ENC
        rect(POLY, x - half, lower.active.top, x + half, upper.active.bottom)
    else:
        upper.stub(0, y, x=x, to=lower)
    return x


def lane(device, strip, y):
    """A drain strip to its track at y on Metal2."""
    point = device.strip_via(strip)
    via1(point.x, y)
    vline(point.x, point.y, y)


def through(upper, lower, strip, y):
    """The drains of a pMOS and the nMOS under it, joined on Metal2 and dropped on the track at y."""
    top_via, bottom_via = upper.strip_via(strip), lower.strip_via(strip)
    vline(top_via.x, top_via.y, bottom_via.y)
    via1(top_via.x, y)


def label(layer, text, box):
    top.shapes(layout.layer(*layer)).insert(pya.DText(text, box.center().x, box.center().y))


if __name__ == "__main__":
    main()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"por: wrote {GDS}", file=sys.stderr)
