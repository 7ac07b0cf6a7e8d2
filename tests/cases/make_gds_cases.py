#!/usr/bin/env python3
"""Layouts for the layout rule tests"""

from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
CELL = "por"
DBU = 0.001

# Layers from the SG13G2 Layout Rules, chapter 2 (Layer Table)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL2 = (134, 0)

IMPLANT_MARGIN = 0.2
WELL_MARGIN = 1.0
LINE_LENGTH = 2.0
WIDE_LENGTH = 12.0
TOP_LENGTH = 60.0


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(CELL)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def around(self, layer, x1, y1, x2, y2, margin):
        self.box(layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def pplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.around(PSD, x1, y1, x2, y2, IMPLANT_MARGIN)

    def save(self):
        self.layout.write(str(HERE / f"{self.name}.gds"))
        print(f"wrote {self.name}.gds")


# Substrate ties
def nplus_and_tie(name, nplus, tie, layers=()):
    case = Case(name)
    case.nplus(*nplus)
    case.pplus(*tie)
    for layer in layers:
        case.box(layer, -30, -30, 30, 30)
    case.save()


def two_areas(name, left_reach, right_reach):
    # Place one tie at the origin and an N+ area on each side, far edges at the given reach
    case = Case(name)
    case.pplus(-0.5, 0, 0.5, 1)
    case.nplus(-0.5 - left_reach, 0, -0.5 - left_reach + 2, 1)
    case.nplus(0.5 + right_reach - 2, 0, 0.5 + right_reach, 1)
    case.save()


def tie_cases():
    # Put the tie 19 or 21 um from the far edge, 2 um less from the near edge
    nplus_and_tie("tie_at_19", (0, 0, 2, 1), (19, 0, 20, 1))
    nplus_and_tie("tie_at_21", (0, 0, 2, 1), (21, 0, 22, 1))
    nplus_and_tie("tie_at_19_left", (0, 0, 2, 1), (-18, 0, -17, 1))
    nplus_and_tie("tie_at_21_left", (0, 0, 2, 1), (-20, 0, -19, 1))

    # Reach 15 um from corner (0, 0) to tie corner (9, 12)
    nplus_and_tie("tie_diagonal", (0, 0, 2, 2), (9, 12, 10, 13))

    # Tie one end of a 30 um strip, 1 um from its near end
    nplus_and_tie("strip_far_end", (0, 0, 30, 1), (-2, 0, -1, 1))
    nplus_and_tie("strip_far_end_left", (0, 0, 30, 1), (31, 0, 32, 1))

    two_areas("worst_on_left", 18, 12)
    two_areas("worst_on_right", 12, 18)
    two_areas("two_over", 25, 21)

    # Tie both ends, leaving the middle of the strip 15 um from either tie
    case = Case("between_ties")
    case.nplus(0, 0, 20, 1)
    case.pplus(-6, 0, -5, 1)
    case.pplus(25, 0, 26, 1)
    case.save()

    # Ring the N+ area with a tie whose inner edge is 19 um from its centre
    case = Case("guard_ring")
    case.nplus(-1, -1, 1, 1)
    for side in [(-20, -20, 20, -19), (-20, 19, 20, 20), (-20, -19, -19, 19), (19, -19, 20, 19)]:
        case.pplus(*side)
    case.save()

    # Cover the right end of one Activ with pSD
    case = Case("abutted_tie")
    case.box(ACTIV, 0, 0, 10, 1)
    case.box(PSD, 8, -0.2, 10.2, 1.2)
    case.save()

    nplus_and_tie("thick_gate_oxide", (0, 0, 2, 1), (19, 0, 20, 1), [THICK_GATE_OX])


def well_cases():
    # Add an n-well tie 60 um away to an N+ area 10 um from the substrate tie
    case = Case("nplus_in_well")
    case.nplus(0, 0, 2, 1)
    case.pplus(10, 0, 11, 1)
    case.nplus(-60, 0, -58, 1)
    case.around(NWELL, -60, 0, -58, 1, WELL_MARGIN)
    case.save()

    case = Case("well_only")
    case.nplus(0, 0, 2, 1)
    case.around(NWELL, 0, 0, 2, 1, WELL_MARGIN)
    case.save()

    # Cover the left half of the strip with n-well, 17 um from the tie at its edge
    case = Case("strip_half_in_well")
    case.nplus(0, 0, 30, 1)
    case.box(NWELL, -1, -1, 15, 2)
    case.pplus(32, 0, 33, 1)
    case.save()

    # Put P+ in an n-well 3 um away and the substrate tie 12 um away
    case = Case("pplus_in_well")
    case.nplus(0, 0, 2, 1)
    case.pplus(5, 0, 6, 1)
    case.around(NWELL, 5, 0, 6, 1, WELL_MARGIN)
    case.pplus(12, 0, 13, 1)
    case.save()

    # Block the p-well under a near P+ area and a far N+ area
    case = Case("pwell_block")
    case.nplus(0, 0, 2, 1)
    case.pplus(10, 0, 11, 1)
    case.pplus(-4, 0, -3, 1)
    case.nplus(-70, 0, -68, 1)
    case.box(PWELL_BLOCK, -72, -2, -2, 3)
    case.save()

    # Block the N+ implant on a far Activ
    case = Case("nsd_block")
    case.nplus(0, 0, 2, 1)
    case.pplus(10, 0, 11, 1)
    case.nplus(-60, 0, -58, 1)
    case.around(NSD_BLOCK, -60, 0, -58, 1, IMPLANT_MARGIN)
    case.save()

    case = Case("no_tie")
    case.nplus(0, 0, 2, 1)
    case.save()


# Wide-metal spacing
def pair(name, layer, wide, narrow, gap, order, length=LINE_LENGTH, run=None):
    """Two lines side by side, the wide one first along x or y as the order says."""
    run = length if run is None else run
    lines = [(wide, 0, length), (narrow, (length - run) / 2, (length + run) / 2)]
    if order in ("right", "above"):
        lines.reverse()
    case = Case(name)
    across = 0.0
    for width, start, end in lines:
        if order in ("left", "right"):
            case.box(layer, across, start, across + width, end)
        else:
            case.box(layer, start, across, end, across + width)
        across += width + gap
    case.save()


def offset_pair(name, overlap, order):
    """Metal1 lines 0.21 um apart whose ends overlap by the given run."""
    lines = [(0.4, 0.0), (0.2, 3.0 - overlap)]
    if order == "right":
        lines.reverse()
    case = Case(name)
    across = 0.0
    for width, start in lines:
        case.box(METAL1, across, start, across + width, start + 3.0)
        across += width + 0.21
    case.save()


def spacing_cases():
    # Space each pair at the rule, then just under it
    rules = [
        ("metal1_e", METAL1, 0.4, 0.2, 0.22, 0.21, LINE_LENGTH),
        ("metal1_f", METAL1, 12.0, 0.2, 0.6, 0.59, WIDE_LENGTH),
        ("metal2_e", METAL2, 0.4, 0.2, 0.24, 0.23, LINE_LENGTH),
        ("metal2_f", METAL2, 12.0, 0.2, 0.6, 0.59, WIDE_LENGTH),
        ("metal3_e", METAL3, 0.4, 0.2, 0.24, 0.23, LINE_LENGTH),
        ("metal4_e", METAL4, 0.4, 0.2, 0.24, 0.23, LINE_LENGTH),
        ("metal5_e", METAL5, 0.4, 0.2, 0.24, 0.23, LINE_LENGTH),
        ("metal5_f", METAL5, 12.0, 0.2, 0.6, 0.59, WIDE_LENGTH),
        ("topmetal2", TOP_METAL2, 6.0, 2.0, 5.0, 4.9, TOP_LENGTH),
    ]
    for name, layer, wide, narrow, space, failing, length in rules:
        for order in ("left", "right", "below", "above"):
            pair(f"{name}_pass_{order}", layer, wide, narrow, space, order, length)
            pair(f"{name}_fail_{order}", layer, wide, narrow, failing, order, length)

    for order in ("left", "right"):
        # Sweep the run under, at and just over 1 um
        pair(f"metal1_run_under_{order}", METAL1, 0.4, 0.2, 0.2, order, 3.0, 0.9)
        pair(f"metal1_run_at_{order}", METAL1, 0.4, 0.2, 0.2, order, 3.0, 1.0)
        pair(f"metal1_run_over_{order}", METAL1, 0.4, 0.2, 0.2, order, 3.0, 1.01)

        # Offset the lines so their corners come within 0.22 um beyond the run
        offset_pair(f"metal1_offset_under_{order}", 0.95, order)
        offset_pair(f"metal1_offset_over_{order}", 1.05, order)

        # Draw widths at and just over 0.3 um
        pair(f"metal1_narrow_{order}", METAL1, 0.3, 0.3, 0.2, order, 5.0)
        pair(f"metal1_just_wide_{order}", METAL1, 0.31, 0.3, 0.2, order, 5.0)

        # Hold the run at 10 um on Metal2 and at 50 um on TopMetal2
        pair(f"metal2_f_run_at_{order}", METAL2, 12.0, 0.2, 0.5, order, WIDE_LENGTH, 10.0)
        pair(f"topmetal2_run_at_{order}", TOP_METAL2, 6.0, 2.0, 4.0, order, TOP_LENGTH, 50.0)

    pair("metal1_both_wide", METAL1, 0.4, 0.4, 0.2, "left")
    pair("metal2_both_rules", METAL2, 12.0, 12.0, 0.2, "left", WIDE_LENGTH)

    # Flank a wide line with a narrow neighbour on each side
    case = Case("metal1_both_sides")
    case.box(METAL1, 0, 0, 0.2, 2)
    case.box(METAL1, 0.41, 0, 0.81, 2)
    case.box(METAL1, 1.02, 0, 1.22, 2)
    case.save()

    # Leave a notch between two wide arms of one shape
    case = Case("metal1_notch")
    case.box(METAL1, 0, 0, 1.01, 0.4)
    case.box(METAL1, 0, 0, 0.4, 3)
    case.box(METAL1, 0.61, 0, 1.01, 3)
    case.save()

    # Cover a failing TopMetal2 pair with an inductor area
    case = Case("topmetal2_in_inductor")
    case.box(TOP_METAL2, 0, 0, 6, TOP_LENGTH)
    case.box(TOP_METAL2, 10.9, 0, 12.9, TOP_LENGTH)
    case.box(IND, -5, -5, 18, TOP_LENGTH + 5)
    case.save()

    # Break the rule once on Metal1 and once on TopMetal2
    case = Case("two_layers")
    case.box(METAL1, 0, 0, 0.4, 2)
    case.box(METAL1, 0.61, 0, 0.81, 2)
    case.box(TOP_METAL2, 0, 10, 6, 10 + TOP_LENGTH)
    case.box(TOP_METAL2, 10.9, 10, 12.9, 10 + TOP_LENGTH)
    case.save()


# Bad and empty files
def bad_files():
    layout = db.Layout()
    layout.dbu = DBU
    layout.write(str(HERE / "no_cell.gds"))
    print("wrote no_cell.gds")

    Case("empty_cell").save()

    (HERE / "garbled.gds").write_text("HEADER 600\nBGNLIB\nLIBNAME por\n")
    print("wrote garbled.gds")

    whole = (HERE / "tie_at_19.gds").read_bytes()
    (HERE / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    print("wrote truncated.gds")


def main():
    tie_cases()
    well_cases()
    spacing_cases()
    bad_files()


if __name__ == "__main__":
    main()
