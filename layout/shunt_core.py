# Draws shunt_core into build/gds/shunt_core.gds and its picture into doc/
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells"))
from stack import sizes  # noqa: E402
from sky130 import (finger_stripe, DNWELL, NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2,
                    NSDM, PSDM, NPC, HVI, HVNTM, Cell, snap, area, ring, new_layout, write)

# stack
# Fingers of 25 um with a tap row along both long sides of every row keep every point of the
# stack within 13.4 um of a tap (LU.2); 30 um fingers would not.
STACK = sizes()
FINGER = STACK["finger"]
TOP = {"length": STACK["top_l"], "rows": STACK["top_rows"],
       "pairs": STACK["top_fingers"] // (2 * STACK["top_rows"])}
BOTTOM = {"length": STACK["bottom_l"], "rows": STACK["bottom_rows"],
          "pairs": STACK["bottom_fingers"] // (2 * STACK["bottom_rows"])}
SD = STACK["sd"]                         # source or drain stripe between two gates
if TOP["rows"] > 2:
    raise SystemExit("layout/shunt_core.py draws the top device in one or two rows")

# straps
# We allow at most 36 mA of strike current per um of met1 or met2 width, which is 0.1 A/um2
# in the 0.36 um metal and several times below what fuses aluminium in a 100 ns pulse.
# The vdd and vss straps are met1 and met2 12 um high plus met2 over half a row, 36.5 um
# together, so each carries the whole 1.3 A along the core's edge from either end. The mid
# band carries its current straight across, from the last top row to the first bottom row,
# over at least 245 um. With two top rows, mid and vdd cross the bias rail and the rows on
# met2 strips, one over each stripe: 181 mid and 180 vdd strips of 0.49 um, 88 um of each
# where half of 1.3 A needs 18 um, each carrying one stripe's 3.6 mA. Below the first bottom
# row, mid and vss run down the bottom rows on met2 strips in the same way, so that only met1
# crosses them. At 440 fingers of 2.5 um in five rows a bottom strip is 2.49 um wide and
# carries at most eight fingers' 24 mA.
STRAP = 12.0
STRIP_GAP = 0.3

# gate rails
# The bias rail is 9 um of met1 under the first top row, shared by the second. Strips cover
# it over the rows, so it runs out past the ring at both ends to be reached from above.
# It is 0.125 Ohm/sq x 285 um / 9 um = 4.0 Ohm across the fingers, plus 0.2 Ohm in the hop
# over the ladder. A top row of 360 fingers of 0.5 um is 14.5 pF (2.98 fF/um2 of 11.6 nm
# oxide, and the overlaps). Fed from one end, the far finger's Elmore delay is R C / 2,
# 29 ps on one row and 59 ps on two; fed from both ends it is R C / 8, 8 and 16 ps.
# The bottom gate has a 9 um met1 rail below the last top row and one between every two
# bottom rows that face each other, joined at both ends by spines of met1 and met2, and gate
# is labelled at both ends of the core so that the driver feeds both. One row of 240 fingers
# of 0.8 um is 15 pF, and its rail is 0.125 x 262 um / 9 um = 3.6 Ohm across the fingers.
# Fed from both ends, the far finger, in the middle, sees 0.9 Ohm and R C / 8 = 7 ps; fed
# from the left alone it would be 27 ps. At 440 fingers of 2.5 um in five rows, a rail
# between two rows carries 33 pF on 3.4 Ohm, 14 ps, and the spines (0.28 and 0.20 Ohm to the
# last rail) bring the far finger of the last rail to 20 ps. At 400 fingers of 2.5 um in four
# rows it is 38 pF on 3.9 Ohm, 18 ps, and 25 ps through the spines, the left one being only
# 4 um wide. At the built 400 fingers of 2.25 um in four rows it is 34 pF on 3.9 Ohm, 16 ps,
# and about 23 ps through the spines; the whole bottom gate is 64.5 pF in the model's fit.
# The mid band and strips cover the rails on met2, so nothing can strap them from above, and
# a tap row along each long side of every row keeps LU.2. A rail over 3 um wide must keep
# 0.28 um from other met1 (m1.3ab), so it reaches each gate contact by a tab.
RAIL = 9.0
RAIL_GAP = 0.28
TAP_OFFSET = 1.45                        # tap row centre from its row's diffusion
BACK_GAP = 1.41                          # two rows back to back, a tap row between

# bias ladder
RUNG_W, RUNG_L = 0.42, 8.0
RUNG_SOURCE = 0.3                        # the butted tap keeps 0.3 um from the gate (poly.6)
RUNG_PITCH = 3.0                         # 2.0 um p-well and 1.0 um n-well strip
RUNGS = 8                                # six rungs between two dummies


def stripe(cell, x, role):
    finger_stripe(cell, x, role, FINGER, SD)


def gate(cell, x, length):
    cell.box(POLY, x, -0.44, x + length, FINGER + 0.13)
    middle = x + length / 2
    cell.box(LICON, middle - 0.085, -0.36, middle + 0.085, -0.19)
    cell.box(MCON, middle - 0.085, -0.36, middle + 0.085, -0.19)


def unit_cells(layout, name, length, end_role):
    """The unit of a row (a stripe, a gate, the stripe between, a gate) and the stripe that closes the row."""
    pitch = length + SD
    unit = Cell(layout, name + "_pair")
    stripe(unit, 0, end_role)
    gate(unit, SD, length)
    stripe(unit, pitch, "inner" if end_role == "outer" else "outer")
    gate(unit, pitch + SD, length)
    end = Cell(layout, name + "_end")
    stripe(end, 0, end_role)
    return unit, end, 2 * pitch


def draw_row(core, cells, pairs, x, y, mirrored):
    """The unit array with its diffusion, implants and gate contact strip; returns the row's length."""
    unit, end, pitch = cells
    length = pairs * pitch + SD
    sign = -1 if mirrored else 1

    def box(layer, x1, y1, x2, y2):
        core.box(layer, x + x1, y + sign * y1, x + x2, y + sign * y2)

    core.place(unit, x, y, mirrored, pairs, pitch)
    core.place(end, x + pairs * pitch, y, mirrored)
    box(DIFF, 0, 0, length, FINGER)
    box(NSDM, -0.125, -0.125, length + 0.125, FINGER + 0.125)
    box(HVNTM, -0.185, -0.185, length + 0.185, FINGER + 0.185)
    box(NPC, SD - 0.1, -0.46, length - SD + 0.1, -0.09)
    box(LI, SD, -0.36, length - SD, -0.19)
    return length


def rung(layout):
    """A diode-connected ladder device: drain and gate on top, source and butted well tap below."""
    cell = Cell(layout, "ladder_rung")
    gate_top = RUNG_SOURCE + RUNG_L
    top = gate_top + SD
    cell.box(DIFF, 0, 0, RUNG_W, top)
    cell.box(TAP, 0, -0.75, RUNG_W, 0)
    cell.box(NSDM, -0.125, 0, RUNG_W + 0.125, top + 0.125)
    cell.box(PSDM, -0.125, -0.875, RUNG_W + 0.125, 0)
    # HVNTM stops 0.185 um short of the butted tap, as Magic draws it.
    cell.box(HVNTM, -0.185, 0.185, RUNG_W + 0.185, top + 0.185)

    # gate, contacted on a flap beside the drain
    cell.box(POLY, -0.13, RUNG_SOURCE, RUNG_W + 0.13, gate_top)
    cell.box(POLY, RUNG_W + 0.13, gate_top - 0.45, 0.87, gate_top - 0.18)
    cell.box(LICON, 0.62, gate_top - 0.4, 0.79, gate_top - 0.23)
    cell.box(NPC, 0.52, gate_top - 0.5, 0.89, gate_top - 0.13)

    # drain and gate
    cell.box(LICON, 0.125, top - 0.23, 0.295, top - 0.06)
    cell.box(LI, 0.045, top - 0.31, 0.87, top + 0.02)
    cell.box(LI, 0.54, gate_top - 0.48, 0.87, top + 0.02)
    cell.box(MCON, 0.125, top - 0.23, 0.295, top - 0.06)

    # source and body
    cell.box(LICON, 0.125, 0.06, 0.295, 0.23)
    cell.box(LICON, 0.125, -0.5, 0.295, -0.33)
    cell.box(LI, 0.045, -0.58, 0.375, 0.31)
    cell.box(MCON, 0.125, -0.5, 0.295, -0.33)
    return cell


def top_plan():
    """Each top row's top edge and facing, the bias rail, the first gate rail and the tap rows.

    The first row faces down onto the bias rail. A second row faces it from below across the
    same rail, so its mid stripes run out at its far side, as a bottom row's vss stripes do.
    """
    bias_rail = (-0.3 - RAIL, -0.3)
    rows, taps = [(FINGER, False)], [-TAP_OFFSET]
    gate_top = bias_rail[0] - RAIL_GAP
    if TOP["rows"] == 2:
        y = bias_rail[0] - 0.3
        rows.append((y, True))
        taps += [y + TAP_OFFSET, y - FINGER - BACK_GAP / 2]
        gate_top = y - FINGER - 0.5 - RAIL_GAP
    gate_rail = (gate_top - RAIL, gate_top)
    taps.append(gate_rail[0] - 0.3 + TAP_OFFSET)
    return rows, bias_rail, gate_rail, taps


def bottom_plan(top):
    """Each bottom row's top edge and facing, and the gate rails, tap rows and vss straps between rows.

    Rows alternate, so that two rows share a vss strap back to back or a gate rail face to face.
    The first row faces the top row and the last row faces up, so that its sources meet the vss
    strap along the core's edge; with an even count the last two rows both face up.
    """
    rows, rails, taps, straps = [], [], [], []
    y = top
    for n in range(BOTTOM["rows"]):
        up = n % 2 == 0 or n == BOTTOM["rows"] - 1
        if rows:
            edge = rows[-1][0] - FINGER
            if rows[-1][1]:
                taps.append(edge - BACK_GAP / 2)
                straps.append((edge - BACK_GAP + 0.3, edge - 0.3))
                y = edge - BACK_GAP
            else:
                taps.append(edge - TAP_OFFSET)
                y = edge - 0.3
            if up:
                rails.append((y - RAIL, y))
                y -= RAIL + 0.3
                taps.append(y + TAP_OFFSET)
        rows.append((y, up))
    return rows, rails, taps, straps


def crossings(blocked, low, high):
    """The spans from low to high that keep 0.3 um from every blocked span."""
    spans = []
    for y1, y2 in sorted(blocked):
        spans.append((low, y1 - 0.3))
        low = y2 + 0.3
    spans.append((low, high))
    return [(y1, y2) for y1, y2 in spans if y2 - y1 > 1.0]


def main():
    layout = new_layout()
    core = Cell(layout, "shunt_core")

    # stack rows
    # The top device's rows sit above the bottom device's, and the first bottom row faces the
    # last top row across the first gate rail. The bottom rows end under the top rows' right
    # end, so that the slack at the left holds the gate spine.
    top_rows, bias_rail, first_rail, top_taps = top_plan()
    tab = Cell(layout, "gate_tab")
    tab.box(MET1, -0.145, -0.44, 0.145, -0.16)
    top_cells = {False: unit_cells(layout, "stack_top", TOP["length"], "inner")}
    if TOP["rows"] == 2:
        top_cells[True] = unit_cells(layout, "stack_top_up", TOP["length"], "outer")
    for top, up in top_rows:
        origin = top if up else top - FINGER
        top_length = draw_row(core, top_cells[up], TOP["pairs"], 0, origin, up)
        core.place(tab, SD + TOP["length"] / 2, origin, up, 2 * TOP["pairs"], TOP["length"] + SD)
    top_bottom = top_rows[-1][0] - FINGER
    bottom_cells = unit_cells(layout, "stack_bottom", BOTTOM["length"], "outer")
    bottom_length = BOTTOM["pairs"] * bottom_cells[2] + SD
    if bottom_length > top_length:
        raise SystemExit("layout/shunt_core.py: the bottom rows are longer than the top rows; "
                         "give stack_bottom_rows more rows")
    bottom_x = snap(top_length - bottom_length)
    rows, rails, taps, straps = bottom_plan(first_rail[0] - 0.3)
    for top, up in rows:
        origin = top if up else top - FINGER
        draw_row(core, bottom_cells, BOTTOM["pairs"], bottom_x, origin, up)
        core.place(tab, bottom_x + SD + BOTTOM["length"] / 2, origin, up, 2 * BOTTOM["pairs"],
                   BOTTOM["length"] + SD)
    bottom_y = rows[-1][0] - FINGER
    gate_rails = [first_rail] + rails

    # guard ring and the tap rows between rows
    guard = db.DBox(-0.91, bottom_y - 0.91, top_length + 0.91, FINGER + 0.91)
    ring(core, guard, 0.41)
    implant = area(guard.enlarged(0.125, 0.125)) - area(guard.enlarged(-0.535, -0.535))
    for tap_centre in top_taps + taps:
        core.box(TAP, guard.left, tap_centre - 0.205, guard.right, tap_centre + 0.205)
        core.row(LICON, guard.left + 0.8, guard.right - 0.8, tap_centre - 0.085, tap_centre + 0.085, 0.17, 0.34)
        core.box(LI, guard.left, tap_centre - 0.125, guard.right, tap_centre + 0.125)
        implant += area(db.DBox(guard.left, tap_centre - 0.33, guard.right, tap_centre + 0.33))
    core.region(PSDM, implant.merged())

    # extent
    left = -4.5
    ladder_x, ladder_y = top_length + 7.3, -4.75
    right = ladder_x + (RUNGS - 1) * RUNG_PITCH + 4.9
    ladder_vss = ladder_x + (RUNGS - 2) * RUNG_PITCH + 1.75
    vdd_low, cell_top = FINGER + 0.3, FINGER + 0.3 + STRAP
    vss_high, cell_bottom = bottom_y - 0.3, bottom_y - 0.3 - STRAP

    # vdd and vss straps
    core.box(MET1, left, vdd_low, right, cell_top)
    core.box(MET1, left, cell_bottom, right, vss_high)
    core.box(MET2, left, FINGER / 2 + 0.25, right, cell_top)
    core.box(MET2, left, cell_bottom, right, bottom_y + FINGER / 2 - 0.25)
    core.grid(VIA, left + 0.3, vdd_low + 0.2, right - 0.3, cell_top - 0.2, 0.15, 0.5)
    core.grid(VIA, left + 0.3, cell_bottom + 0.2, right - 0.3, vss_high - 0.2, 0.15, 0.5)

    # mid band
    pitch = BOTTOM["length"] + SD
    half = (pitch - STRIP_GAP) / 2
    band = (snap(bottom_x + SD / 2 - half), snap(bottom_x + bottom_length - SD / 2 + half))
    mid_end = rows[0][0] - FINGER / 2 + 0.25
    vss_end = bottom_y + FINGER / 2 - 0.25
    core.box(MET2, 0, top_bottom, top_length, top_bottom + FINGER / 2 - 0.25)
    core.box(MET2, band[0], mid_end, band[1], top_bottom)

    # top strips
    # With two top rows, one strip over each of their stripes carries mid from the first
    # row's lower half down to the mid band and vdd from the vdd band down to the second
    # row's upper half.
    if TOP["rows"] > 1:
        top_pitch = TOP["length"] + SD
        top_half = (top_pitch - STRIP_GAP) / 2
        for k in range(2 * TOP["pairs"] + 1):
            centre = k * top_pitch + SD / 2
            shift = 0.25 if k % 2 else -0.25
            core.box(MET2, snap(centre - top_half), top_bottom + FINGER / 2 + shift,
                     snap(centre + top_half), FINGER / 2 + shift)

    # mid and vss strips
    # One strip over each stripe of the bottom rows, from the mid band down to the last row's
    # middle for a drain and from the first row's middle down to the vss band for a source.
    if BOTTOM["rows"] > 1:
        for k in range(2 * BOTTOM["pairs"] + 1):
            centre = bottom_x + k * pitch + SD / 2
            low, high = (vss_end + 0.5, mid_end) if k % 2 else (vss_end, mid_end - STRIP_GAP)
            core.box(MET2, snap(centre - half), low, snap(centre + half), high)

    # vss straps between rows
    for y1, y2 in straps:
        core.box(MET1, band[0], y1, guard.right + 1.0, y2)
        core.row(MCON, band[0] + 0.3, guard.right - 0.8, (y1 + y2) / 2 - 0.085, (y1 + y2) / 2 + 0.085, 0.17, 0.36)

    # guard ring metal
    # The top side lies under the vdd strap, so it is tied through li. The sides open where
    # the rails leave.
    core.row(MCON, guard.left + 0.3, guard.right - 0.3, guard.bottom + 0.12, guard.bottom + 0.29, 0.17, 0.36)
    sides = ((guard.left - 1.0, -0.3, guard.left + 0.205, [bias_rail] + gate_rails[:1]),
             (top_length + 0.3, guard.right + 1.0, guard.right - 0.205, [bias_rail] + gate_rails))
    for x1, x2, x, blocked in sides:
        for y1, y2 in crossings(blocked, vss_high - 0.5, FINGER):
            core.box(MET1, x1, y1, x2, y2)
            core.column(MCON, x - 0.085, x + 0.085, max(y1, guard.bottom + 0.5) + 0.1, y2 - 0.1, 0.17, 0.36)

    # gate rails and spines
    # The spines join the rails at both ends, the left one in the slack beside the bottom
    # rows and the right one outside the ring, below the ladder.
    spines = ((0, band[0] - STRIP_GAP, band[0] - STRIP_GAP),
              (guard.right + 1.3, ladder_vss - 0.3, right))
    spine_low, spine_high = gate_rails[-1][0], gate_rails[0][1]
    for x1, x2, metal2_end in spines:
        if x2 - x1 < 1.0:
            continue
        core.box(MET1, x1, spine_low, x2, spine_high)
        core.box(MET2, x1, spine_low, metal2_end, spine_high)
        core.grid(VIA, x1 + 0.3, spine_low + 0.2, x2 - 0.3, spine_high - 0.2, 0.15, 0.5)
    core.box(MET1, left, gate_rails[0][0], spines[1][0], gate_rails[0][1])
    for y1, y2 in gate_rails[1:]:
        core.box(MET1, 0, y1, spines[1][0], y2)

    # The bias rail climbs to met2 outside the ring and crosses the ladder to its tap.
    core.box(MET1, left, bias_rail[0], ladder_x - 4.3, bias_rail[1])
    hop, tap_x = ladder_x - 4.6, ladder_x + 3 * RUNG_PITCH + 1.9
    core.box(MET2, hop - 1.3, bias_rail[0], tap_x + 0.3, bias_rail[1])
    for x in (hop - 1.0, hop - 0.5, hop):
        core.column(VIA, x - 0.075, x + 0.075, bias_rail[0] + 0.1, bias_rail[1] - 0.1, 0.15, 0.32)
    strip_bottom = ladder_y - 0.565
    core.column(VIA, tap_x - 0.075, tap_x + 0.075, max(bias_rail[0], strip_bottom) + 0.1, bias_rail[1] - 0.1, 0.15, 0.32)

    draw_ladder(layout, core, ladder_x, ladder_y, vdd_low, vss_high)

    # thick-oxide marker
    core.box(HVI, left, cell_bottom, right, cell_top)

    # ports
    middle = top_length / 2
    for layer in (MET1, MET2):
        core.label(layer, "vdd", middle, cell_top - 1.0)
        core.label(layer, "vss", middle, cell_bottom + 1.0)
    core.label(MET1, "gate", left + 0.5, sum(gate_rails[0]) / 2)
    core.label(MET2, "gate", right - 0.5, sum(gate_rails[0]) / 2)
    core.label(MET1, "bias", ladder_x - 4.8, sum(bias_rail) / 2)
    core.label(MET1, "bias", left + 0.5, sum(bias_rail) / 2)
    core.label(MET2, "mid", middle, (top_bottom + rows[0][0]) / 2)

    height = cell_top - cell_bottom
    write(layout, core, "shunt_core", (1600, 40 * round(40 * height / (right - left))))


def draw_ladder(layout, core, x0, y0, vdd_low, vss_high):
    """Six rungs and two dummies in one deep n-well, each in its own p-well; x0, y0 is the first rung's origin."""
    cell = rung(layout)
    last = (RUNGS - 1) * RUNG_PITCH
    core.place(cell, x0, y0, count=RUNGS, pitch=RUNG_PITCH)

    # wells
    # The p-wells are holes in the n-well over the deep n-well.
    top = RUNG_SOURCE + RUNG_L + SD
    holes = db.Region()
    for n in range(RUNGS):
        holes += area(db.DBox(x0 + n * RUNG_PITCH - 0.6, y0 - 1.0, x0 + n * RUNG_PITCH + 1.4, y0 + top + 0.5))
    deep = db.DBox(x0 - 2.1, y0 - 2.5, x0 + last + 2.9, y0 + top + 2.0)
    core.box(DNWELL, deep.left, deep.bottom, deep.right, deep.top)
    core.region(NWELL, area(deep.enlarged(0.5, 0.5)) - holes)

    # n-tap ring
    ntap = deep.enlarged(-0.295, -0.295)
    ring(core, ntap, 0.41)
    core.region(NSDM, area(ntap.enlarged(0.125, 0.125)) - area(ntap.enlarged(-0.535, -0.535)))

    # ladder wiring
    # Each strip between two rungs carries one node, from the source of the left rung
    # up to the drain of the right one.
    def jog(x1, x2, y):
        core.box(MET1, x1, y - 0.15, x2, y + 0.15)

    upper, lower = y0 + top - 0.145, y0 - 0.415
    nodes = ["vdd", "ladder1", "ladder2", "bias", "ladder4", "ladder5", "vss"]
    for n, node in enumerate(nodes):
        strip = x0 + n * RUNG_PITCH + 1.75
        low, high = lower - 0.15, upper + 0.15
        if node == "vdd":
            high = vdd_low + 0.5
        elif node == "vss":
            low, high = vss_high - 0.5, lower + 0.15
        else:
            core.label(MET1, node, strip + 0.15, y0 + top / 2)
        core.box(MET1, strip, low, strip + 0.3, high)
        jog(x0 + n * RUNG_PITCH + 0.065, strip + 0.3, lower)
        if node != "vss":
            jog(strip, x0 + (n + 1) * RUNG_PITCH + 0.355, upper)

    # dummies and n-tap ring to vdd
    for x1, x2, x in ((ntap.left - 0.1, ntap.left + 0.51, ntap.left + 0.205),
                      (ntap.right - 0.51, ntap.right + 0.1, ntap.right - 0.205)):
        core.box(MET1, x1, ntap.bottom + 0.2, x2, vdd_low + 0.5)
        core.column(MCON, x - 0.085, x + 0.085, ntap.bottom + 0.5, ntap.top - 0.5, 0.17, 0.36)
    jog(ntap.left + 0.3, x0 + 0.355, upper)
    jog(x0 + last + 0.065, ntap.right - 0.3, upper)
    jog(x0 + last + 0.065, ntap.right - 0.3, lower)


if __name__ == "__main__":
    main()
