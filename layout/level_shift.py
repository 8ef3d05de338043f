# Draws level_shift into build/gds/level_shift.gds and its picture into doc/
import klayout.db as db

from sky130 import (DIFF, POLY, LICON, LI, MCON, MET1, VIA, MET2, NSDM, PSDM, NPC, HVI, HVI_OVER, HVNTM, URPM,
                    HEAD, Cell, area, new_layout, write, tap_ring, xhigh_po)

# No net here carries more than the pull-up's 7 uA, so wire resistance cannot matter:
# the longest wire, inj_n on 40 um of 0.3 um met2, is 17 Ohm against the 500 kOhm pull-up.

RING = 0.41
PULL_DOWN_L, PULL_DOWN_PITCH = 20.0, 1.0
TEST_W, TEST_L = 2.0, 0.5
SD = 0.29
RESISTOR_W, RESISTOR_L, RESISTOR_PITCH = 0.35, 34.0, 1.5


def contact_column(cell, x, y1, y2, metal=True):
    """A contacted source or drain stripe of width SD at x, from y1 to y2."""
    low, high = cell.column(LICON, x + 0.06, x + 0.23, y1 + 0.06, y2 - 0.06, 0.17, 0.34)
    cell.box(LI, x + 0.06, low - 0.08, x + 0.23, high + 0.08)
    cell.column(MCON, x + 0.06, x + 0.23, low + 0.02, high - 0.02, 0.17, 0.36)
    if metal:
        cell.box(MET1, x, low - 0.06, x + SD, high + 0.06)
    return low, high


def end_contact(cell, x, y, width=0.42):
    """One contact on a stripe end of a narrow diffusion, at height y (the contact's lower edge)."""
    middle = x + width / 2
    cell.box(LICON, middle - 0.085, y, middle + 0.085, y + 0.17)
    cell.box(LI, middle - 0.165, y - 0.08, middle + 0.165, y + 0.25)
    cell.box(MCON, middle - 0.085, y, middle + 0.085, y + 0.17)


def main():
    layout = new_layout()
    cell = Cell(layout, "level_shift")

    # extent inside the tap ring
    width = 9.81
    height = 40.2
    bottom = 1.2

    # pull-downs
    # Three diffusions under one poly plate on vccd, drains at the top, sources to the ring below.
    top = bottom + 2 * SD + PULL_DOWN_L
    xs = [1.0 + n * PULL_DOWN_PITCH for n in range(3)]
    for x in xs:
        cell.box(DIFF, x, bottom, x + 0.42, top)
        end_contact(cell, x, bottom + 0.06)
        end_contact(cell, x, top - 0.23)
    plate_right = xs[-1] + 0.42 + 0.13
    cell.box(POLY, xs[0] - 0.13, bottom + SD, plate_right, top - SD)
    flap_y = (bottom + top) / 2
    cell.box(POLY, plate_right - 0.1, flap_y - 0.25, plate_right + 0.45, flap_y + 0.25)
    licon_x = plate_right + 0.17
    cell.box(LICON, licon_x, flap_y - 0.085, licon_x + 0.17, flap_y + 0.085)
    cell.box(NPC, licon_x - 0.1, flap_y - 0.185, licon_x + 0.27, flap_y + 0.185)
    cell.box(LI, licon_x - 0.08, flap_y - 0.085, licon_x + 0.25, flap_y + 0.085)
    cell.box(MCON, licon_x, flap_y - 0.085, licon_x + 0.17, flap_y + 0.085)
    cell.box(MET1, licon_x - 0.06, flap_y - 0.2, licon_x + 0.23, flap_y + 0.2)
    cell.label(MET1, "vccd", licon_x + 0.085, flap_y)
    for x, name in zip(xs, ("rst_n", "clk", "start")):
        cell.box(MET1, x + 0.065, top - 0.35, x + 0.355, top + 0.06)
        cell.label(MET1, name, x + 0.21, top - 0.145)
    cell.box(MET1, 0, 0, xs[-1] + 0.42, bottom + SD)
    pull_downs = db.DBox(xs[0], bottom, xs[-1] + 0.42, top)

    # test pull-down
    # Source on the left to the ring below, gate contact above, drain up to inj_n on met2.
    x0 = 5.0
    test_top = bottom + TEST_W
    cell.box(DIFF, x0, bottom, x0 + 2 * SD + TEST_L, test_top)
    gate_x = x0 + SD
    cell.box(POLY, gate_x, bottom - 0.13, gate_x + TEST_L, test_top + 0.44)
    middle = gate_x + TEST_L / 2
    cell.box(LICON, middle - 0.085, test_top + 0.19, middle + 0.085, test_top + 0.36)
    cell.box(NPC, gate_x - 0.1, test_top + 0.09, gate_x + TEST_L + 0.1, test_top + 0.46)
    cell.box(LI, middle - 0.165, test_top + 0.19, middle + 0.165, test_top + 0.36)
    cell.box(MCON, middle - 0.085, test_top + 0.19, middle + 0.085, test_top + 0.36)
    cell.box(MET1, middle - 0.145, test_top + 0.1, middle + 0.145, test_top + 0.5)
    cell.label(MET1, "test", middle, test_top + 0.3)
    source_low, source_high = contact_column(cell, x0, bottom, test_top, metal=False)
    cell.box(MET1, x0, 0, x0 + SD, source_high + 0.06)
    drain_x = gate_x + TEST_L
    low, high = contact_column(cell, drain_x, bottom, test_top)
    cell.column(VIA, drain_x + 0.07, drain_x + 0.22, low, high, 0.15, 0.32)
    test_device = db.DBox(x0, bottom, drain_x + SD, test_top)

    # inj_n pull-up
    # Two segments side by side in one orientation, joined at the bottom by li. No dummies,
    # since only the pull-up's absolute value matters and nothing is matched to it.
    r1, r2 = 7.0, 7.0 + RESISTOR_PITCH
    for x in (r1, r2):
        xhigh_po(cell, x, 1.0, RESISTOR_W, RESISTOR_L)
    head = 1.0 + 2 * HEAD + RESISTOR_L
    cell.box(LI, r1, 1.0, r2 + RESISTOR_W, 1.4)
    cell.box(URPM, r1 - 0.46, 0.8, r2 + RESISTOR_W + 0.46, head + 0.2)
    cell.box(PSDM, r1 - 0.46, 0, width, height)
    cell.label(MET1, "vdd", r1 + RESISTOR_W / 2, head - 1.0)
    cell.label(MET1, "inj_n", r2 + RESISTOR_W / 2, head - 1.0)
    strap = (head - 1.45, head - 1.05)
    cell.box(MET2, drain_x, low - 0.1, drain_x + SD, strap[1])
    cell.box(MET2, drain_x, strap[0], r2 + RESISTOR_W, strap[1])
    cell.box(VIA, r2 + 0.1, strap[0] + 0.125, r2 + 0.25, strap[1] - 0.125)

    # implants and thick-oxide marker over the transistors
    devices = area(pull_downs) + area(test_device)
    cell.region(NSDM, devices.sized(125).merged())
    cell.region(HVNTM, devices.sized(185).merged())

    # vss tap ring, with met1 over it
    tap_ring(cell, db.DBox(0, 0, width, height), RING)
    cell.box(HVI, -HVI_OVER, -HVI_OVER, width + HVI_OVER, height + HVI_OVER)
    cell.label(MET1, "vss", width / 2, RING / 2)

    write(layout, cell, "level_shift", (400, 1600))


if __name__ == "__main__":
    main()
