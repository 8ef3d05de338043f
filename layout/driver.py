# Draws driver into build/gds/driver.gds and its picture into doc/
import klayout.db as db

from sky130 import (finger_stripe, NWELL, DIFF, POLY, LICON, LI, MCON, MET1, VIA, MET2,
                    NSDM, PSDM, NPC, HVI, HVNTM, Cell, area, ring, new_layout, write)

# fingers
# Every device has 20 um fingers, so the tap rows at both ends of a finger keep every point of
# the rows within 11 um of a tap (LU.2).
FINGER = 20.0
SD = 0.29
STAGES = [
    {"p": ("mp1", 0.5, 5), "n": ("mn1", 0.5, 1), "input": "det_n", "output": "fire"},
    {"p": ("mp2", 0.5, 5), "n": ("mn2", 1.0, 15), "input": "fire", "output": "on_n"},
    {"p": ("mp3", 0.5, 150), "n": ("mn3", 0.5, 1), "input": "on_n", "output": "gate"},
]
GAP = 3.0                                # between stages, where an output drops onto the next input

# rails and straps
# The PMOS row sits above the mirrored NMOS row, gate contacts facing the mid zone, where each
# stage's input is one met1 rail across the zone, reached by a tab at every gate contact.
# on_n: 6.4 um of met1 along the 119 um of the last stage, 0.125 x 122 / 6.4 = 2.4 Ohm end to
# end, about 5 ps of RC to the far finger on the 4.5 pF of its gates.
# gate: met2 over the near halves of both rows and the mid zone, 26 um high, so 0.125 x 119 / 26
# = 0.6 Ohm end to end, and it takes 0.9 A at 36 mA per um where it leaves the row.
# vdd: 6 um of met1 and 16 um of met2 along the row, 0.8 A at 36 mA per um against the
# last stage's 0.24 A at 3.6 V. vss carries only the small NMOS currents.
MID_ZONE = 7.0
RAIL = (-0.3, -MID_ZONE + 0.3)
VDD_STRAP, VSS_STRAP = 6.0, 4.0


def stripe(cell, x, role):
    finger_stripe(cell, x, role, FINGER, SD)


def device(layout, name, kind, length, fingers):
    """A finger array with its gate contacts below; returns the cell and its length.

    The gate contacts keep 0.235 um from the diffusion, which a PMOS needs (licon.9).
    """
    cell = Cell(layout, name)
    pitch = length + SD
    total = fingers * pitch + SD
    cell.box(DIFF, 0, 0, total, FINGER)
    if kind == "p":
        cell.box(PSDM, -0.125, -0.125, total + 0.125, FINGER + 0.125)
    else:
        cell.box(NSDM, -0.125, -0.125, total + 0.125, FINGER + 0.125)
        cell.box(HVNTM, -0.185, -0.185, total + 0.185, FINGER + 0.185)

    for n in range(fingers + 1):
        stripe(cell, n * pitch, "outer" if n % 2 == 0 else "inner")
    for n in range(fingers):
        x = SD + n * pitch
        middle = x + length / 2
        cell.box(POLY, x, -0.51, x + length, FINGER + 0.13)
        cell.box(LICON, middle - 0.085, -0.425, middle + 0.085, -0.255)
        cell.box(MCON, middle - 0.085, -0.425, middle + 0.085, -0.255)
        cell.box(MET1, middle - 0.145, -0.485, middle + 0.145, -0.195)
    cell.box(NPC, SD - 0.1, -0.53, total - SD + 0.1, -0.15)
    cell.box(LI, SD, -0.425, total - SD, -0.255)
    return cell, total


def main():
    layout = new_layout()
    top = Cell(layout, "driver")

    # stages
    # Each stage is a column, its PMOS above the mid zone and its NMOS mirrored below.
    columns = []
    x = 0.0
    for stage in STAGES:
        cells = {}
        for kind in ("p", "n"):
            name, length, fingers = stage[kind]
            cells[kind] = device(layout, name, kind, length, fingers)
        width = max(cells["p"][1], cells["n"][1])
        top.place(cells["p"][0], x, 0)
        # The last stage's NMOS sits at the far end, under the gate band's exit.
        n_x = x + width - cells["n"][1] if stage["output"] == "gate" else x
        top.place(cells["n"][0], n_x, -MID_ZONE, mirrored=True)
        columns.append((x, x + width))
        x += width + GAP
    first, last = columns[0][0], columns[-1][1]
    left, right = first - 3.0, last + 3.0

    # tap rings
    # The PMOS ring's lower side and the NMOS ring's upper side run along the mid zone under the
    # input rails. Only the sides under the supply straps are tied in metal.
    p_ring = db.DBox(first - 0.91, -1.655, last + 0.91, FINGER + 0.91)
    n_ring = db.DBox(first - 0.91, -MID_ZONE - FINGER - 0.91, last + 0.91, -MID_ZONE + 1.655)
    for box, implant in ((p_ring, NSDM), (n_ring, PSDM)):
        ring(top, box, 0.41)
        top.region(implant, area(box.enlarged(0.125, 0.125)) - area(box.enlarged(-0.535, -0.535)))
    top.region(NWELL, area(p_ring.enlarged(0.5, 0.5)))
    top.row(MCON, p_ring.left + 0.3, p_ring.right - 0.3, p_ring.top - 0.29, p_ring.top - 0.12, 0.17, 0.36)
    top.row(MCON, n_ring.left + 0.3, n_ring.right - 0.3, n_ring.bottom + 0.12, n_ring.bottom + 0.29, 0.17, 0.36)

    # supply straps
    vdd_low, cell_top = FINGER + 0.3, FINGER + 0.3 + VDD_STRAP
    vss_high = -MID_ZONE - FINGER - 0.3
    cell_bottom = vss_high - VSS_STRAP
    top.box(MET1, left, vdd_low, right, cell_top)
    top.box(MET2, left, FINGER / 2 + 0.25, right, cell_top)
    top.grid(VIA, left + 0.3, vdd_low + 0.2, right - 0.3, cell_top - 0.2, 0.15, 0.5)
    top.box(MET1, left, cell_bottom, right, vss_high)
    top.box(MET2, left, cell_bottom, right, -MID_ZONE - FINGER / 2 - 0.25)
    top.grid(VIA, left + 0.3, cell_bottom + 0.2, right - 0.3, vss_high - 0.2, 0.15, 0.5)

    # input rails and output bands
    # Each output band covers its stage's drains and runs on into the gap, where it drops onto
    # the next stage's input rail.
    band = (-MID_ZONE - FINGER / 2 + 0.25, FINGER / 2 - 0.25)
    for n, (start, end) in enumerate(columns):
        rail_start = left if n == 0 else columns[n - 1][1] + 0.5
        top.box(MET1, rail_start, RAIL[1], end, RAIL[0])
        band_end = end if n == len(columns) - 1 else columns[n + 1][0] - 0.5
        top.box(MET2, start, band[0], band_end, band[1])
        if n > 0:
            top.grid(VIA, columns[n - 1][1] + 0.7, RAIL[1] + 0.2, start - 0.7, RAIL[0] - 0.2, 0.15, 0.5)

    # thick-oxide marker
    top.box(HVI, left, cell_bottom, right, cell_top)

    # ports and far-end taps
    middle = (left + right) / 2
    rail_middle = sum(RAIL) / 2
    for layer in (MET1, MET2):
        top.label(layer, "vdd", middle, cell_top - 1.0)
        top.label(layer, "vss", middle, cell_bottom + 1.0)
    top.label(MET1, "det_n", left + 0.5, rail_middle)
    top.label(MET2, "fire", columns[0][1] + 1.0, rail_middle)
    top.label(MET2, "on_n", columns[1][1] + 1.0, rail_middle)
    top.label(MET1, "on_n", last - 0.5, rail_middle)
    top.label(MET2, "gate", last - 0.5, rail_middle)
    top.label(MET2, "gate", columns[2][0] + 0.5, rail_middle)

    write(layout, top, "driver", (1600, 600))


if __name__ == "__main__":
    main()
