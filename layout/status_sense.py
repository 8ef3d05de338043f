# Draws status_sense into build/gds/status_sense.gds and its picture into doc/
import re

import klayout.db as db

from shunt_core import FINGER, SD, STACK, stripe, gate
from sky130 import (NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2, NSDM, PSDM, NPC,
                    HVI, HVI_OVER, HVNTM, URPM, HEAD, ROOT, Cell, area, snap, new_layout, write, tap_ring, xhigh_po)

# Currents and wires
# The replica carries at most 2.9 mA (a 6 V strike across the 2.1 kOhm load), and the rest
# carries tens of microamps, so no wire here needs sizing. The longest path, the load to the
# replica drain along the 1 um sense strap (29 um of met1), is 3.7 Ohm against 2.1 kOhm.

# replica slice
# The stack's own fingers, stripes and strap scheme, in the counts of the sizes file.
TOP_FINGERS, TOP_L = STACK["replica_top_fingers"], STACK["top_l"]
BOTTOM_FINGERS, BOTTOM_L = STACK["replica_bottom_fingers"], STACK["bottom_l"]
MID_ZONE = 2.9
RAIL = 1.2


def load_segments():
    """Count, width and length of the replica load's segments, as the schematic lists them."""
    with open(ROOT / "cells" / "status_sense.spice") as handle:
        segments = re.findall(r"^xrload\d+ .* w=([\d.]+) l=([\d.]+)", handle.read(), re.M)
    if len(set(segments)) != 1:
        raise ValueError("cells/status_sense.spice: the load segments differ or are missing")
    width, length = segments[0]
    return len(segments), float(width), float(length)


# replica load
LOAD_SEGMENTS, LOAD_W, LOAD_L = load_segments()
LOAD_PITCH = 3.0

# logic
# Stripes are 0.4 um so that a gate's contact stub fits between the source and drain stubs.
STRIPE = 0.4
TRACK_PITCH, TRACK_W = 0.6, 0.32
RING = 0.41


def replica_row(layout, name, fingers, length, first_role):
    """One row of the slice, drawn unmirrored with its gate contacts below; returns the cell and its length."""
    row = Cell(layout, name)
    pitch = length + SD
    roles = [first_role, "outer" if first_role == "inner" else "inner"]
    for n in range(fingers + 1):
        stripe(row, n * pitch, roles[n % 2])
        if n < fingers:
            gate(row, n * pitch + SD, length)
    total = fingers * pitch + SD
    row.box(DIFF, 0, 0, total, FINGER)
    row.box(NSDM, -0.125, -0.125, total + 0.125, FINGER + 0.125)
    row.box(HVNTM, -0.185, -0.185, total + 0.185, FINGER + 0.185)
    row.box(NPC, SD - 0.1, -0.46, total - SD + 0.1, -0.09)
    row.box(LI, SD, -0.36, total - SD, -0.19)
    return row, total


class Strip:
    """A row of devices on one diffusion: items alternate stripe nets and (gate net, length).

    Every contacted stripe and every gate gets a met1 stub down to its net's track in the channel
    below, so the caller lists the stubs and draws the tracks once the whole row is known.
    """

    def __init__(self, cell, x, y, width, items, kind):
        self.cell, self.kind = cell, kind
        self.stubs = []
        position = x
        for item in items:
            if isinstance(item, tuple):
                net, length = item
                self.gate(position, y, width, length, net)
                position += length
            else:
                self.contact(position, y, width, item)
                position += STRIPE
        self.box = db.DBox(x, y, position, y + width)
        cell.box(DIFF, x, y, position, y + width)

    def contact(self, x, y, width, net):
        middle = x + STRIPE / 2
        low, high = self.cell.column(LICON, middle - 0.085, middle + 0.085, y + 0.06, y + width - 0.06, 0.17, 0.34)
        self.cell.box(LI, middle - 0.085, low - 0.08, middle + 0.085, high + 0.08)
        if net is None:
            return
        low, high = self.cell.column(MCON, middle - 0.085, middle + 0.085, low, high, 0.17, 0.36)
        self.stubs.append((middle, high + 0.06, net))

    def gate(self, x, y, width, length, net):
        middle = x + length / 2
        # 0.24 um from the diffusion, as a PMOS needs (licon.9 with psdm.5a)
        self.cell.box(POLY, x, y - 0.49, x + length, y + width + 0.13)
        self.cell.box(LICON, middle - 0.085, y - 0.41, middle + 0.085, y - 0.24)
        self.cell.box(NPC, middle - 0.185, y - 0.51, middle + 0.185, y - 0.14)
        self.cell.box(LI, middle - 0.085, y - 0.49, middle + 0.085, y - 0.16)
        self.cell.box(MCON, middle - 0.085, y - 0.41, middle + 0.085, y - 0.24)
        self.stubs.append((middle, y - 0.18, net))


def tap_column(cell, x, y, width, implant, net, stubs):
    """A contacted tap column, with its stub."""
    cell.box(TAP, x, y, x + 0.41, y + width)
    cell.box(implant, x - 0.125, y - 0.125, x + 0.535, y + width + 0.125)
    middle = x + 0.205
    low, high = cell.column(LICON, middle - 0.085, middle + 0.085, y + 0.06, y + width - 0.06, 0.17, 0.34)
    cell.box(LI, middle - 0.085, low - 0.08, middle + 0.085, high + 0.08)
    low, high = cell.column(MCON, middle - 0.085, middle + 0.085, low, high, 0.17, 0.36)
    stubs.append((middle, high + 0.06, net))


def channel(cell, stubs, top, reach, order=None):
    """Tracks on met2 below a row, one a net packed left to right, with a via under each stub.

    reach gives, for nets that leave the block, the x that their track must run to, and order,
    where given, puts each net on its own track in that order from the top.
    Returns the track centre of each net and the channel's lower edge.
    """
    nets = {}
    for x, _, net in stubs:
        nets.setdefault(net, []).append(x)
    spans = []
    for net, xs in nets.items():
        low, high = min(xs), max(xs)
        if net in reach:
            low, high = min(low, reach[net]), max(high, reach[net])
        elif len(xs) == 1:
            continue
        spans.append((low, high, net))
    spans.sort(key=lambda span: order.index(span[2]) if order else span)
    ends, centres = [], {}
    for low, high, net in spans:
        free = [k for k, end in enumerate(ends) if end + TRACK_PITCH < low]
        if free and not order:
            k = free[0]
            ends[k] = high
        else:
            k = len(ends)
            ends.append(high)
        centre = top - TRACK_W / 2 - k * TRACK_PITCH
        centres[net] = centre
        cell.box(MET2, low - 0.16, centre - TRACK_W / 2, high + 0.16, centre + TRACK_W / 2)
    for x, stub_top, net in stubs:
        if net not in centres:
            continue
        centre = centres[net]
        cell.box(MET1, x - 0.13, centre - 0.16, x + 0.13, stub_top)
        cell.box(VIA, x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
    return centres, top - len(ends) * TRACK_PITCH


def implants(cell, strips):
    """Select and tip implants over a row's strips, merged across the gaps between strips."""
    for kind, layer in (("n", NSDM), ("p", PSDM)):
        region = db.Region()
        for strip in strips:
            if strip.kind == kind:
                region += area(strip.box)
        cell.region(layer, region.sized(125).sized(400).sized(-400))
        if kind == "n":
            cell.region(HVNTM, region.sized(185).sized(400).sized(-400))


def via_stack(cell, x, y):
    """A via with met1 and met2 pads, centred at x, y."""
    cell.box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    cell.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def main():
    layout = new_layout()
    cell = Cell(layout, "status_sense")

    # replica rows
    # The top row's stripes run mid, sense, mid, sense; the bottom row's vss, mid, vss.
    top_row, top_length = replica_row(layout, "replica_top", TOP_FINGERS, TOP_L, "inner")
    bottom_row, bottom_length = replica_row(layout, "replica_bottom", BOTTOM_FINGERS, BOTTOM_L, "outer")
    cell.place(top_row, 0, 0)
    # A bottom row longer than the top row grows to the left, away from the logic.
    slack = top_length - bottom_length
    bottom_x = snap(slack / 2 if slack > 0 else slack)
    edge = min(0, bottom_x)
    cell.place(bottom_row, bottom_x, -MID_ZONE, mirrored=True)
    bottom_y = -MID_ZONE - FINGER

    # replica gate rails and the tap row between them
    bias_rail = (-0.16 - RAIL, -0.16)
    gate_rail = (-MID_ZONE + 0.16, -MID_ZONE + 0.16 + RAIL)
    rail_end = top_length + 0.34
    cell.box(MET1, edge + 0.1, bias_rail[0], rail_end, bias_rail[1])
    cell.box(MET1, edge + 0.1, gate_rail[0], rail_end, gate_rail[1])
    cell.label(MET1, "bias", rail_end - 0.3, sum(bias_rail) / 2)
    cell.label(MET1, "gate", rail_end - 0.3, sum(gate_rail) / 2)
    tap_centre = -MID_ZONE / 2
    left = edge - 0.91
    cell.box(TAP, left, tap_centre - 0.205, rail_end, tap_centre + 0.205)
    cell.row(LICON, left + 0.8, rail_end - 0.3, tap_centre - 0.085, tap_centre + 0.085, 0.17, 0.34)
    cell.box(LI, left, tap_centre - 0.125, rail_end, tap_centre + 0.125)
    cell.box(PSDM, left, tap_centre - 0.33, rail_end + 0.125, tap_centre + 0.33)

    # replica straps
    # sense on met1 above the top row and met2 over its upper half, mid on met2 over both
    # inner halves, vss on met1 into the ring below and met2 over the bottom row's lower half.
    sense_x = snap(top_length + 0.54)
    strap = (FINGER + 0.1, FINGER + 1.1)
    cell.box(MET2, 0, FINGER / 2 + 0.25, sense_x + 0.3, FINGER + 0.2)
    cell.box(MET2, edge, bottom_y + FINGER / 2 + 0.25, top_length, FINGER / 2 - 0.25)
    cell.box(MET2, bottom_x, bottom_y - 0.2, bottom_x + bottom_length, bottom_y + FINGER / 2 - 0.25)
    cell.label(MET2, "mid", top_length / 2, tap_centre)

    # load
    # The segments stand side by side in one orientation; the heads at the top join the sense
    # strap and those at the bottom the vdd strap.
    load_x = sense_x + 1.3
    load_top = FINGER + 0.5
    load_bottom = load_top - 2 * HEAD - LOAD_L
    for n in range(LOAD_SEGMENTS):
        xhigh_po(cell, load_x + n * LOAD_PITCH, load_bottom, LOAD_W, LOAD_L)
    load_right = load_x + (LOAD_SEGMENTS - 1) * LOAD_PITCH + LOAD_W
    for layer in (URPM, PSDM):
        cell.box(layer, load_x - 0.2, load_bottom - 0.2, load_right + 0.2, load_top + 0.2)
    cell.box(MET1, 0, strap[0], load_right, strap[1])
    cell.label(MET1, "sense", sense_x, sum(strap) / 2)
    vdd_x = sense_x + 0.75
    vdd_strap = (load_bottom + 0.3, load_bottom + 1.8)
    cell.box(MET1, vdd_x - 0.15, vdd_strap[0], load_right, vdd_strap[1])
    cell.label(MET1, "vdd", load_right - 1.0, sum(vdd_strap) / 2)

    # logic columns, right of the sense column
    idle_x = sense_x + 1.35
    row_x = sense_x + 2.0
    status_x = sense_x + 15.8

    # The ring clears the logic's vss tracks and the load, whichever reaches further.
    ring_right = max(sense_x + 19.51, snap(load_right + 0.84 + RING))
    vss_x = ring_right - RING / 2

    # Schmitt trigger and rail inverter
    # NMOS n2, n1, ni in one strip and n3 alone, PMOS pi, p1, p2 in one strip and p3 alone,
    # all in one row with the vdd well on the right.
    row_a = vdd_strap[0] - 2.0 - 1.0
    stubs = []
    tap_column(cell, row_x, row_a, 1.0, PSDM, "vss", stubs)
    x = row_x + 1.0
    strips = [Strip(cell, x, row_a, 1.0, ["conduct", ("sense", 0.5), "nstack", ("sense", 0.5), "vss",
                                          ("conduct", 0.5), "idle"], "n")]
    x = strips[-1].box.right + 0.7
    strips.append(Strip(cell, x, row_a, 1.0, ["nstack", ("conduct", 0.5), "vdd"], "n"))
    x = strips[-1].box.right + 1.5
    well_a = x
    tap_column(cell, x, row_a, 1.0, NSDM, "vdd", stubs)
    x += 1.0
    strips.append(Strip(cell, x, row_a, 1.0, ["idle", ("conduct", 0.5), "vdd", ("sense", 0.5), "pstack",
                                              ("sense", 0.5), "conduct"], "p"))
    x = strips[-1].box.right + 0.7
    strips.append(Strip(cell, x, row_a, 1.0, ["pstack", ("conduct", 0.5), "vss"], "p"))
    cell.region(NWELL, area(db.DBox(well_a - 0.4, row_a - 0.4, strips[-1].box.right + 0.4, row_a + 1.4)))
    implants(cell, strips)
    for strip in strips:
        stubs += strip.stubs
    reach = {"vdd": vdd_x, "idle": idle_x, "sense": sense_x, "vss": vss_x}
    centres_a, bottom_a = channel(cell, stubs, row_a - 0.7, reach)

    # rail-absent detector and output NOR
    # NMOS na alone and no, nr in one strip, PMOS pa, pr, po in one strip in the vccd well.
    row_b = bottom_a - 2.0
    stubs = []
    tap_column(cell, row_x, row_b, 1.0, PSDM, "vss", stubs)
    x = row_x + 1.0
    strips = [Strip(cell, x, row_b + 0.29, 0.42, ["absent", ("vdd", 4.0), "vss"], "n")]
    x = strips[-1].box.right + 0.7
    strips.append(Strip(cell, x, row_b, 1.0, ["vss", ("idle", 0.5), "status", ("absent", 0.5), "vss"], "n"))
    x = strips[-1].box.right + 1.5
    well_b = x
    tap_column(cell, x, row_b, 1.0, NSDM, "vccd", stubs)
    x += 1.0
    strips.append(Strip(cell, x, row_b, 1.0, ["absent", ("vdd", 1.0), "vccd", ("absent", 0.5), None,
                                              ("idle", 1.0), "status"], "p"))
    cell.region(NWELL, area(db.DBox(well_b - 0.4, row_b - 0.4, strips[-1].box.right + 0.4, row_b + 1.4)))
    implants(cell, strips)
    for strip in strips:
        stubs += strip.stubs
    reach = {"vdd": vdd_x, "idle": idle_x, "vss": vss_x, "vccd": status_x, "status": status_x}
    # status keeps a vss track between it and absent or vccd, whose rise would couple into it
    # while vccd comes up on a dead rail.
    order = ["vccd", "vdd", "idle", "absent", "vss", "status"]
    centres_b, bottom_b = channel(cell, stubs, row_b - 0.7, reach, order)

    # status hold capacitor
    # An NMOS gate from status to vss, so that status stays low by capacitive division while
    # vccd comes up on a dead rail and every device is still off.
    row_c = bottom_b - 2.5
    strip = Strip(cell, row_x + 1.0, row_c, 2.0, ["vss", ("status", 2.0), "vss"], "n")
    implants(cell, [strip])
    centres_c, _ = channel(cell, strip.stubs, row_c - 0.7, {"vss": vss_x, "status": status_x})
    cell.box(MET1, status_x - 0.15, centres_c["status"] - 0.16, status_x + 0.15, centres_b["status"] + 0.16)
    for centre in (centres_b["status"], centres_c["status"]):
        via_stack(cell, status_x, centre)

    cell.label(MET2, "vccd", status_x - 0.5, centres_b["vccd"])
    cell.label(MET2, "status", status_x - 0.5, centres_b["status"])
    cell.label(MET2, "absent", (row_x + status_x) / 2, centres_b["absent"])
    cell.label(MET2, "conduct", (row_x + status_x) / 2, centres_a["conduct"])
    cell.label(MET2, "idle", idle_x, centres_a["idle"])

    # links between the blocks
    # sense comes down on met2 from the replica, vdd and idle on met1.
    cell.box(MET2, sense_x, centres_a["sense"] - 0.15, sense_x + 0.3, FINGER / 2 + 0.5)
    cell.box(MET1, vdd_x - 0.15, centres_b["vdd"] - 0.16, vdd_x + 0.15, vdd_strap[1])
    for centre in (centres_a["vdd"], centres_b["vdd"]):
        via_stack(cell, vdd_x, centre)
    cell.box(MET1, idle_x - 0.15, centres_b["idle"] - 0.16, idle_x + 0.15, centres_a["idle"] + 0.16)
    for centre in (centres_a["idle"], centres_b["idle"]):
        via_stack(cell, idle_x, centre)

    # vss tap ring, with met1 over it, and the vss tracks into its right side
    ring_box = db.DBox(left, bottom_y - 0.91, ring_right, FINGER + 1.75)
    tap_ring(cell, ring_box, RING)
    for centre in (centres_a["vss"], centres_b["vss"], centres_c["vss"]):
        cell.box(VIA, vss_x - 0.075, centre - 0.075, vss_x + 0.075, centre + 0.075)
    cell.box(MET1, edge, bottom_y - 0.91, ring_box.right, bottom_y - 0.3)
    cell.label(MET1, "vss", snap((edge + ring_box.right) / 2), bottom_y - 0.6)
    cell.region(HVI, area(ring_box.enlarged(HVI_OVER, HVI_OVER)))

    write(layout, cell, "status_sense", (1000, 1600))


if __name__ == "__main__":
    main()
