#!/usr/bin/env python3
# ============================================================================
# make_layout_cases.py   small layouts with known rule answers
# ============================================================================
"""Write the layouts that test layout/rules.py into a folder (default
tests/cases/layout). Every case is a plain GDS of rectangles on the kit's
layers, built so that exactly one answer is expected."""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# input finger geometry (um)
FINGER_W = 1.0
FINGER_L = 0.5
PITCH = 2.0


class Case:
    def __init__(self, name, cell="comparator"):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, x, y, text, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DText(text, x, y))

    def child(self, name):
        cell = self.layout.create_cell(name)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        return cell

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# ----------------------------------------------------------------------------
# Building blocks
# ----------------------------------------------------------------------------
def tie(case, x, y):
    case.box(ACTIV, x, y, x + 1.0, y + 1.0)
    case.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)


def nmos(case, x, y):
    case.box(ACTIV, x, y, x + 1.5, y + 1.0)
    case.box(GATPOLY, x + 0.5, y - 0.2, x + 1.0, y + 1.2)


def input_pair(case, order):
    """Place PMOS fingers in an n-well, two rows given as 'top/bottom' with
    'A' for a gate on inp and 'B' for one on inn. Bottom-row gates run down
    to Metal1 rails below the pair, top-row gates up to rails above, and a
    Metal2 strap on each side joins the two rails of one net."""
    rows = order.split("/")
    width = max(len(row) for row in rows) * PITCH
    case.box(NWELL, -1.0, -1.0, width + 1.0, 5.0)
    rails = {("A", 0): -2.5, ("B", 0): -1.5, ("B", 1): 5.5, ("A", 1): 6.5}
    for (side, row), y in rails.items():
        x1, x2 = (-2.0, width) if side == "A" else (0.0, width + 2.0)
        case.box(METAL1, x1, y, x2, y + 0.5)
    for side, x in (("A", -2.0), ("B", width + 1.5)):
        case.box(METAL2, x, rails[(side, 0)], x + 0.5, rails[(side, 1)] + 0.5)
        for row in (0, 1):
            y = rails[(side, row)]
            case.box(VIA1, x + 0.15, y + 0.15, x + 0.34, y + 0.34)
    case.label(METAL1_TEXT, -1.0, rails[("A", 0)] + 0.25, "inp")
    case.label(METAL1_PIN, width + 1.0, rails[("B", 1)] + 0.25, "inn")

    for row, pattern in enumerate(reversed(rows)):
        y = 3.0 * row
        for column, side in enumerate(pattern):
            x = column * PITCH
            case.box(ACTIV, x, y, x + FINGER_L + 1.0, y + FINGER_W)
            case.box(PSD, x - 0.2, y - 0.2, x + FINGER_L + 1.2, y + FINGER_W + 0.2)

            gate_x = x + 0.5
            rail = rails[(side, row)]
            if row == 0:
                case.box(GATPOLY, gate_x, rail, gate_x + FINGER_L, y + FINGER_W + 0.2)
            else:
                case.box(GATPOLY, gate_x, y - 0.2, gate_x + FINGER_L, rail + 0.5)
            case.box(CONT, gate_x + 0.17, rail + 0.17, gate_x + 0.33, rail + 0.33)


def two_lines(case, layer, width, run, space, y=0.0):
    case.box(layer, 0.0, y, run, y + width)
    case.box(layer, 0.0, y + width + space, run, y + 2 * width + space)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def clean(name, order="ABBA/BAAB"):
    """The input pair in the given order, and one NMOS 3.5 um from a tie."""
    case = Case(name)
    input_pair(case, order)
    nmos(case, 0.0, -10.0)
    tie(case, 5.0, -10.0)
    return case


def passing():
    case = clean("pass")
    two_lines(case, METAL1, 0.5, 5.0, 0.25, y=-20.0)
    two_lines(case, METAL1, 0.3, 5.0, 0.18, y=-25.0)
    two_lines(case, METAL2, 0.5, 5.0, 0.25, y=-30.0)
    two_lines(case, METAL2, 0.5, 1.0, 0.21, y=-35.0)
    two_lines(case, METAL3, 12.0, 12.0, 0.65, y=-65.0)
    two_lines(case, TOPMETAL2, 6.0, 60.0, 5.0, y=-100.0)
    return case


def latchup_far():
    case = Case("lu_b_far")
    input_pair(case, "ABBA/BAAB")
    tie(case, 0.0, -10.0)
    nmos(case, 25.0, -10.0)
    return case


def latchup_no_tie():
    case = Case("lu_b_no_tie")
    input_pair(case, "ABBA/BAAB")
    nmos(case, 0.0, -10.0)
    return case


def wide_case(name, layer, width, run, space):
    case = clean(name)
    two_lines(case, layer, width, run, space, y=-20.0 - 2 * width - space)
    return case


def centroid_shift():
    # ABAB in both rows puts the inp gates exactly one pitch left of the
    # inn gates
    return clean("centroid_one_pitch", "ABAB/ABAB")


def one_sided():
    return clean("no_inn_gate", "AAAA/AAAA")


def switch_pair(name, distance):
    """Two NMOS side by side with no input pair, as in the top switch, and
    a substrate tie the given distance left of them."""
    case = Case(name, "top_switch")
    nmos(case, 0.0, 0.0)
    nmos(case, 2.5, 0.0)
    tie(case, -1.0 - distance, 0.0)
    return case


def sampler_row(name, strip_end):
    """Five NMOS in a row above a substrate tie strip that ends at
    strip_end, PMOS with an n+ well tie in an n-well above them, and one
    more NMOS 20 um beyond the row, as the bootstrap devices of the sampler
    stand at the b10 end."""
    case = Case(name, "sampler")
    for column in range(5):
        nmos(case, 2.5 * column, 0.0)
    nmos(case, 30.0, 0.0)
    case.box(ACTIV, -1.0, -3.0, strip_end, -2.0)
    case.box(PSD, -1.2, -3.2, strip_end + 0.2, -1.8)

    case.box(NWELL, -1.0, 3.0, 13.0, 8.0)
    for column in range(5):
        x = 2.5 * column
        case.box(ACTIV, x, 4.0, x + 1.5, 5.0)
        case.box(PSD, x - 0.2, 3.8, x + 1.7, 5.2)
        case.box(GATPOLY, x + 0.5, 3.8, x + 1.0, 5.2)
    case.box(ACTIV, 0.0, 6.5, 12.0, 7.0)
    return case


def sampler_isolated(name, tie_inside, ring_net="vdd", contact=True, via=True):
    """Five NMOS in an nBuLay box inside its NWell ring, as the sampler's
    bit gates, with or without a p-well tie in the box, and one substrate
    NMOS 3.5 um beyond the end of a substrate tie strip that runs under
    the box. An n+ strip in the top of the ring is contacted to metal1, and
    a via joins it to a metal2 column that carries the label ring_net."""
    case = Case(name, "sampler")
    case.box(NBULAY, -1.5, 0.0, 13.5, 6.0)
    case.box(NWELL, -1.5, 0.0, -0.8, 6.0)
    case.box(NWELL, 12.8, 0.0, 13.5, 6.0)
    case.box(NWELL, -1.5, 0.0, 13.5, 0.7)
    case.box(NWELL, -1.5, 5.3, 13.5, 6.0)
    for column in range(5):
        nmos(case, 2.5 * column, 3.0)
    if tie_inside:
        case.box(ACTIV, 0.0, 1.3, 11.5, 1.8)
        case.box(PSD, -0.2, 1.1, 11.7, 2.0)

    case.box(ACTIV, -1.0, -3.0, 14.0, -2.0)
    case.box(PSD, -1.2, -3.2, 14.2, -1.8)
    nmos(case, 16.0, -3.0)

    # ring tie
    case.box(ACTIV, 0.0, 5.45, 12.0, 5.85)
    case.box(METAL1, 0.0, 5.5, 12.0, 5.8)
    if contact:
        for column in range(6):
            x = 1.0 + 2.0 * column
            case.box(CONT, x, 5.57, x + 0.16, 5.73)
    if via:
        case.box(VIA1, 6.0, 5.55, 6.19, 5.74)
    case.box(METAL2, 5.85, 5.4, 6.35, 9.0)
    case.label(METAL2_TEXT, 6.1, 8.5, ring_net)
    return case


def deep_nwell_device_label():
    """The isolated box with its ring's via left out, and a device cell
    whose terminal text lies on the ring's metal1."""
    case = sampler_isolated("deep_nwell_device_label", True, via=False)
    device = case.child("sg13_lv_nmos_probe")
    case.label(METAL1_TEXT, 3.0, 5.65, "S", device)
    return case


CASES = [
    passing,
    lambda: switch_pair("switch_pass", 5.0),
    lambda: switch_pair("switch_far", 18.0),
    lambda: sampler_row("sampler_pass", 31.5),
    lambda: sampler_row("sampler_far", 10.0),
    lambda: sampler_isolated("sampler_isolated", True),
    lambda: sampler_isolated("sampler_isolated_untied", False),
    lambda: sampler_isolated("deep_nwell_vss", True, ring_net="vss"),
    lambda: sampler_isolated("deep_nwell_no_via", True, via=False),
    lambda: sampler_isolated("deep_nwell_no_contact", True, contact=False),
    deep_nwell_device_label,
    latchup_far,
    latchup_no_tie,
    lambda: wide_case("metal1_wide", METAL1, 0.5, 2.0, 0.21),
    lambda: wide_case("metal1_very_wide", METAL1, 11.0, 11.0, 0.5),
    lambda: wide_case("metal2_wide", METAL2, 0.5, 2.0, 0.23),
    lambda: wide_case("metal3_wide", METAL3, 0.5, 2.0, 0.23),
    lambda: wide_case("metal4_wide", METAL4, 0.5, 2.0, 0.23),
    lambda: wide_case("metal5_wide", METAL5, 0.5, 2.0, 0.23),
    lambda: wide_case("metal5_very_wide", METAL5, 11.0, 11.0, 0.5),
    lambda: wide_case("topmetal2_wide", TOPMETAL2, 6.0, 60.0, 4.0),
    centroid_shift,
    one_sided,
]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for build in CASES:
        build().write(folder)

    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(bytes(range(256)) * 4)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("tests", "cases", "layout"))
