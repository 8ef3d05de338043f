# Draws driver into build/gds/driver.gds and its picture into doc/, at the sizes in cells/driver.spice
import math
import re
import sys

import klayout.db as db

from sky130 import (ROOT, finger_stripe, NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3,
                    NSDM, PSDM, NPC, HVI, HVNTM, Cell, area, new_layout, write)

NETLIST = ROOT / "cells" / "driver.spice"

# stages
# Each stage is a column, left to right, its PMOS rows above the mid zone and its NMOS rows
# mirrored below.
STAGES = [("xmp1", "xmn1", "det_n", "fire"),
          ("xmp2", "xmn2", "fire", "on_n"),
          ("xmp3", "xmn3", "on_n", "gate")]
MODEL = {"p": "sky130_fd_pr__pfet_g5v0d10v5", "n": "sky130_fd_pr__nfet_g5v0d10v5"}
SUPPLY = {"p": "vdd", "n": "vss"}
PARAMETERS = {"w", "l", "nf", "ad", "as", "pd", "ps"}

# fingers
FINGER = 20.0
SD = 0.29

# rows and lanes
# A device is folded into the odd number of rows that comes nearest to a square block, its
# fingers shared out evenly. The count depends on the device's own size only, so its junction
# areas stay put when another device is resized, and an odd count keeps the outermost row's
# sources on the outer strap. Neighbouring rows face each other across a gate lane (input rail
# in met1, output band in met2) or sit back to back across a supply lane (supply band in met2).
# Each lane holds a tap row, which keeps every point of a row within 11.3 um of a tap (LU.2).
TAP_WIDTH = 0.41
SUPPLY_LANE = 1.41                       # 0.5 um from each row to the tap
GATE_LANE = 2.9                          # 1.245 um from each row to the tap, as in the mid zone
ROW_PITCH = FINGER + (SUPPLY_LANE + GATE_LANE) / 2
MID_ZONE = 7.0
RAIL = (-0.3, -MID_ZONE + 0.3)
GAP = 3.0                                # between stages, where an output drops onto the next input
STRAP = {"p": 6.0, "n": 4.0}             # met1 of the outer supply straps

# input risers
# A folded stage takes its input from the mid-zone rail to its gate lanes on a riser in the
# gap before it, 5 um each of met1 and met2.
RISER = 5.0

# met3 stripes
# Where a side has more than one row, alternate met3 stripes join the output bands to the mid
# zone and the supply bands to the outer strap.
STRIPE, STRIPE_SPACE = 3.0, 1.0
VIA2_PITCH = 0.8

# strap widths
# We allow 36 mA per um of met1 or met2 width and hold met3 to the same, although it is more
# than twice as thick. The last stage's PMOS must give about 0.5 A to charge 90 pF in 1 ns.
#   gate exit: the last stage's mid-zone band, 26.5 um of met2 (0.95 A) under 26.3 um of met3
#   vdd: 6 um of met1 and 16 um of met2 (0.79 A) under 15.9 um of met3, along the whole cell
#   vss: 4 um of met1, 14 um of met2 and 13.9 um of met3, for the NMOS currents only
#   stripes: half of the last stage's width each for gate and vdd, at least 15 um of met3
#
# resistance, worked by hand from the drawing
# Today's sizes, and a test set with xmp3 at 18,000 / 0.6 um and xmn2 at 1,200 / 1.5 um:
#                                          today              test set
#   cell                                   78.9 x 101.9 um    181.7 x 234.8 um
#   last stage                             39.8 um, 3 rows    115.1 um, 7 rows
#   gate exit, end to end                  0.05 Ohm           0.15 Ohm
#   gate stripes (15.4 and 45 um)          0.14 Ohm           0.14 Ohm
#   vdd stripes (15.4 and 42 um)           0.13 Ohm           0.15 Ohm
#   vdd strap, end to end                  0.15 Ohm           0.35 Ohm
#   far finger, all of the above           0.47 Ohm           0.79 Ohm
#   RC into 90 pF                          42 ps              71 ps
#   on_n mid-zone rail, 6.4 um of met1     0.89 Ohm           2.4 Ohm
#   on_n riser, a pair of rows             0.55 Ohm           0.55 Ohm
#   on_n gate-lane rail, 2.3 um of met1    2.5 Ohm            6.6 Ohm
#   on_n Elmore delay to the far finger    5 ps               61 ps
# With met2 and met3 in parallel the exit band is 0.0013 Ohm a um and the vdd strap 0.0019.
# The on_n delays take about 3 fF per um2 of gate, 4.5 pF today and 32 pF in the test set.


def fail(message):
    raise SystemExit(f"cells/driver.spice: {message}")


def read_devices():
    """The driver's six devices, each with its kind, nets and numeric parameters."""
    devices, inside = {}, False
    for number, line in enumerate(NETLIST.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "driver"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not keyword.startswith("xm") or len(words) < 7 or keyword in devices:
            fail(f"line {number}: cannot read {line.strip()!r}")
        device = {"line": number, "nets": [word.lower() for word in words[1:5]], "model": words[5].lower()}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            try:
                device[key.lower()] = float(value)
            except ValueError:
                fail(f"line {number}: {word!r} is not a plain number")
            if not equals or key.lower() not in PARAMETERS:
                fail(f"line {number}: cannot draw {word!r}")
        devices[keyword] = device

    expected = {name for stage in STAGES for name in stage[:2]}
    if set(devices) != expected:
        fail(f"holds {sorted(devices)}, not {sorted(expected)}")
    for p, n, gate_net, drain_net in STAGES:
        for name, kind in ((p, "p"), (n, "n")):
            device = devices[name]
            device["kind"] = kind
            nets = [drain_net, gate_net, SUPPLY[kind], SUPPLY[kind]]
            if device["nets"] != nets or device["model"] != MODEL[kind]:
                fail(f"line {device['line']}: {name} must be {' '.join(nets)} {MODEL[kind]}")
            missing = PARAMETERS - set(device)
            if missing:
                fail(f"line {device['line']}: {name} lacks {', '.join(sorted(missing))}")
            fingers = device["nf"]
            if fingers != int(fingers) or fingers < 1 or abs(device["w"] - FINGER * fingers) > 1e-6:
                fail(f"line {device['line']}: {name} must have w = {FINGER:g} x nf, nf whole")
            if device["l"] < 0.5:
                fail(f"line {device['line']}: {name} is shorter than 0.5 um")
            device["rows"] = fold(int(fingers), device["l"])
    return devices


def fold(fingers, length):
    extent = fingers * (length + SD) + SD
    count = 2 * math.floor((math.sqrt(extent / ROW_PITCH) - 1) / 2 + 0.5) + 1
    count = max(1, min(count, fingers - (1 - fingers % 2)))
    share, extra = divmod(fingers, count)
    return [share + 1] * extra + [share] * (count - extra)


def junctions(rows):
    """Drawn junctions: inner stripes are drains, outer ones (both row ends included) sources."""
    drains = sum((fingers + 1) // 2 for fingers in rows)
    sources = sum(fingers // 2 + 1 for fingers in rows)
    stripe_area, stripe_perimeter = SD * FINGER, 2 * (SD + FINGER)
    return {"ad": drains * stripe_area, "as": sources * stripe_area,
            "pd": drains * stripe_perimeter, "ps": sources * stripe_perimeter}


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def check_junctions(devices):
    wrong = []
    for name, device in devices.items():
        drawn = junctions(device["rows"])
        if any(abs(device[key] - value) > 0.005 for key, value in drawn.items()):
            wrong.append(f"  {name} in rows of {device['rows']} fingers: "
                         + " ".join(f"{key}={number(value)}" for key, value in drawn.items()))
    if wrong:
        fail("junctions differ from the drawing, which gives\n" + "\n".join(wrong)
             + "\n(layout/driver.py --junctions writes these into the netlist)")


def write_junctions(devices):
    lines = NETLIST.read_text().splitlines(keepends=True)
    for device in devices.values():
        index = device["line"] - 1
        for key, value in junctions(device["rows"]).items():
            lines[index] = re.sub(rf"\b{key}=\S+", f"{key}={number(value)}", lines[index], flags=re.I)
    NETLIST.write_text("".join(lines))


def bottom(row):
    return (row - 1) * FINGER + row // 2 * SUPPLY_LANE + (row - 1) // 2 * GATE_LANE


def middle(row):
    return bottom(row) + FINGER / 2


def top(row):
    return bottom(row) + FINGER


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
        finger_stripe(cell, n * pitch, "outer" if n % 2 == 0 else "inner", FINGER, SD)
    for n in range(fingers):
        x = SD + n * pitch
        centre = x + length / 2
        cell.box(POLY, x, -0.51, x + length, FINGER + 0.13)
        cell.box(LICON, centre - 0.085, -0.425, centre + 0.085, -0.255)
        cell.box(MCON, centre - 0.085, -0.425, centre + 0.085, -0.255)
        cell.box(MET1, centre - 0.145, -0.485, centre + 0.145, -0.195)
    cell.box(NPC, SD - 0.1, -0.53, total - SD + 0.1, -0.15)
    cell.box(LI, SD, -0.425, total - SD, -0.255)
    return cell, total


class Side:
    """The PMOS or NMOS half of the cell, drawn in u, the distance out from the mid zone."""

    def __init__(self, cell, kind, rows):
        self.cell, self.kind, self.rows = cell, kind, rows
        self.origin, self.sign = (0.0, 1) if kind == "p" else (-MID_ZONE, -1)
        self.outer = top(rows) + 0.3 + STRAP[kind]

    def y(self, u):
        return self.origin + self.sign * u

    def span(self, u1, u2):
        return tuple(sorted((self.y(u1), self.y(u2))))

    def box(self, layer, x1, u1, x2, u2):
        y1, y2 = self.span(u1, u2)
        self.cell.box(layer, x1, y1, x2, y2)

    def grid(self, layer, x1, u1, x2, u2, size, pitch):
        y1, y2 = self.span(u1, u2)
        self.cell.grid(layer, x1, y1, x2, y2, size, pitch)

    def place(self, child, x, row):
        # Odd rows face the mid zone side with their gate contacts, even rows face away.
        if row % 2:
            self.cell.place(child, x, self.y(bottom(row)), mirrored=self.sign < 0)
        else:
            self.cell.place(child, x, self.y(top(row)), mirrored=self.sign > 0)

    def rungs(self):
        """The bottom, in u, of each lane's tap row: the mid zone's, then one a lane."""
        rungs = [-1.655]
        for lane in range(1, self.rows + 1):
            rungs.append(top(lane) + (0.5 if lane % 2 else 1.245))
        return rungs

    def band(self, lane):
        """The met2 band of a lane above the mid zone, from its rows' middles."""
        if lane == self.rows:
            return middle(lane) + 0.25, self.outer
        return middle(lane) + 0.25, middle(lane + 1) - 0.25


def ladder(cell, x1, x2, spans, implant):
    """Tap rows, joined by a tap column at each end, every one contacted to li."""
    spans = sorted(spans)
    low, high = spans[0][0], spans[-1][1]
    taps = [db.DBox(x1, y1, x2, y2) for y1, y2 in spans]
    taps += [db.DBox(x1, low, x1 + TAP_WIDTH, high), db.DBox(x2 - TAP_WIDTH, low, x2, high)]
    for box in taps:
        cell.box(TAP, box.left, box.bottom, box.right, box.top)
    implant_area = db.Region()
    for box in taps:
        implant_area += area(box.enlarged(0.125, 0.125))
    cell.region(implant, implant_area.merged())

    for y1, y2 in spans:
        centre = (y1 + y2) / 2
        cell.row(LICON, x1 + 0.3, x2 - 0.3, centre - 0.085, centre + 0.085, 0.17, 0.34)
        cell.box(LI, x1 + 0.08, centre - 0.125, x2 - 0.08, centre + 0.125)
    for (_, below), (above, _) in zip(spans, spans[1:]):
        for x in (x1 + TAP_WIDTH / 2, x2 - TAP_WIDTH / 2):
            cell.column(LICON, x - 0.085, x + 0.085, below + 0.2, above - 0.2, 0.17, 0.34)
    for x in (x1 + 0.08, x2 - 0.33):
        cell.box(LI, x, low + 0.08, x + 0.25, high - 0.08)


def stripes(start, end, alternate):
    """Met3 stripes across a column as (x1, x2, carries output); alternate ones carry the output."""
    count = max(2 if alternate else 1, int((end - start + STRIPE_SPACE) / (STRIPE + STRIPE_SPACE)))
    width = math.floor((end - start - (count - 1) * STRIPE_SPACE) / count / 0.005) * 0.005
    return [(start + n * (width + STRIPE_SPACE), start + n * (width + STRIPE_SPACE) + width,
             alternate and n % 2 == 0) for n in range(count)]


def via2(cell, x1, y1, x2, y2):
    cell.grid(VIA2, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.2, VIA2_PITCH)


def main():
    devices = read_devices()
    if "--junctions" in sys.argv[1:]:
        write_junctions(devices)
        return
    check_junctions(devices)

    layout = new_layout()
    top_cell = Cell(layout, "driver")

    # columns
    columns = []
    x = 0.0
    for index, (p, n, _, output) in enumerate(STAGES):
        rows = {"p": devices[p]["rows"], "n": devices[n]["rows"]}
        cells, widths = {}, {}
        for kind, name in (("p", p), ("n", n)):
            length = devices[name]["l"]
            cells[kind] = {}
            for fingers in sorted(set(rows[kind])):
                cells[kind][fingers], widths[(kind, fingers)] = device(
                    layout, f"{name[1:]}_{fingers}", kind, length, fingers)
        row_width = {kind: max(widths[(kind, fingers)] for fingers in rows[kind]) for kind in rows}
        folded = max(len(rows["p"]), len(rows["n"])) > 1
        x += (RISER + 1.2 if folded else GAP) if index else 0.0
        width = max(row_width.values())
        columns.append({"start": x, "end": x + width, "rows": rows, "cells": cells, "row_width": row_width,
                        "folded": folded, "output": output})
        x += width
    first, last = columns[0]["start"], columns[-1]["end"]
    left = first - (RISER + 1.2 if columns[0]["folded"] else GAP)
    right = last + GAP
    sides = {kind: Side(top_cell, kind, max(len(column["rows"][kind]) for column in columns)) for kind in "pn"}

    # rows
    # The last stage's NMOS sits at the far end, under the gate band's exit.
    for column in columns:
        for kind, side in sides.items():
            x = column["start"]
            if kind == "n" and column["output"] == "gate":
                x = column["end"] - column["row_width"]["n"]
            for row, fingers in enumerate(column["rows"][kind], 1):
                side.place(column["cells"][kind][fingers], x, row)

    # tap ladders
    # The PMOS ladder's first row and the NMOS ladder's run along the mid zone under the input
    # rails. Only the rows under supply straps are tied in metal.
    for kind, side in sides.items():
        spans = [side.span(u, u + TAP_WIDTH) for u in side.rungs()]
        ladder(top_cell, first - 0.91, last + 0.91, spans, NSDM if kind == "p" else PSDM)
        if kind == "p":
            top_cell.box(NWELL, first - 1.41, spans[0][0] - 0.5, last + 1.41, spans[-1][1] + 0.5)
        outer_tap = side.rungs()[-1] + TAP_WIDTH / 2
        y1, y2 = side.span(outer_tap - 0.085, outer_tap + 0.085)
        top_cell.row(MCON, first - 0.61, last + 0.61, y1, y2, 0.17, 0.36)

    # outer supply straps
    for kind, side in sides.items():
        low = top(side.rows) + 0.3
        side.box(MET1, left, low, right, side.outer)
        side.box(MET2, left, middle(side.rows) + 0.25, right, side.outer)
        side.box(MET3, left, middle(side.rows) + 0.35, right, side.outer)
        side.grid(VIA, left + 0.3, low + 0.2, right - 0.3, side.outer - 0.2, 0.15, 0.5)
        y1, y2 = side.span(middle(side.rows) + 0.35, side.outer)
        via2(top_cell, left, y1, right, y2)

    # lanes within each column
    for column in columns:
        start, end = column["start"], column["end"]
        riser_left = start - 0.6 - RISER
        for kind, side in sides.items():
            count = len(column["rows"][kind])
            for lane in range(1, min(count, side.rows - 1) + 1):
                low, high = top(lane) + 0.3, bottom(lane + 1) - 0.3
                band = side.band(lane)
                if lane % 2:
                    side.box(MET1, start, low, end, high)
                    side.box(MET2, start, band[0], end, band[1])
                    tap = top(lane) + 0.5 + TAP_WIDTH / 2
                    y1, y2 = side.span(tap - 0.085, tap + 0.085)
                    top_cell.row(MCON, start + 0.3, end - 0.3, y1, y2, 0.17, 0.36)
                else:
                    side.box(MET1, riser_left, low, end, high)
                    side.box(MET2, start, band[0], end, band[1])

    # mid zone: input rails, output bands and the drops between them
    # Each output band covers its stage's drains next to the mid zone and runs on into the gap,
    # where it drops onto the next stage's input rail or riser.
    band = (-MID_ZONE - FINGER / 2 + 0.25, FINGER / 2 - 0.25)
    for index, column in enumerate(columns):
        start, end = column["start"], column["end"]
        rail_start = left if index == 0 else columns[index - 1]["end"] + 0.5
        top_cell.box(MET1, rail_start, RAIL[1], end, RAIL[0])
        band_end = end if index == len(columns) - 1 else columns[index + 1]["start"] - 0.5
        top_cell.box(MET2, start, band[0], band_end, band[1])
        if column["folded"]:
            counts = {kind: len(column["rows"][kind]) for kind in "pn"}
            reach = {kind: bottom(counts[kind]) - 0.3 if counts[kind] > 1 else -0.3 for kind in "pn"}
            y1, y2 = sides["n"].y(reach["n"]), sides["p"].y(reach["p"])
            riser_left = start - 0.6 - RISER
            for layer in (MET1, MET2):
                top_cell.box(layer, riser_left, y1, start - 0.6, y2)
            top_cell.grid(VIA, riser_left + 0.2, y1 + 0.2, start - 0.8, y2 - 0.2, 0.15, 0.5)
        elif index > 0:
            previous = columns[index - 1]["end"]
            top_cell.grid(VIA, previous + 0.7, RAIL[1] + 0.2, start - 0.7, RAIL[0] - 0.2, 0.15, 0.5)

    # met3 stripes
    # The last stage's output band also carries met3, the gate's exit.
    exit_band = (band[0] + 0.1, band[1] - 0.1)
    gate_column = columns[-1]
    top_cell.box(MET3, gate_column["start"], exit_band[0], gate_column["end"], exit_band[1])
    via2(top_cell, gate_column["start"], exit_band[0], gate_column["end"], exit_band[1])
    for column in columns:
        start, end = column["start"], column["end"]
        counts = {kind: len(column["rows"][kind]) for kind in "pn"}
        striped = {kind: sides[kind].rows > 1 for kind in "pn"}
        if not any(striped.values()):
            continue
        for x1, x2, output in stripes(start, end, max(counts.values()) > 1):
            if output:
                reach = {kind: sides[kind].y(middle(counts[kind]) - 0.35) if counts[kind] > 1
                         else exit_band[kind == "p"] for kind in "pn"}
                top_cell.box(MET3, x1, reach["n"], x2, reach["p"])
                if column is not gate_column:
                    via2(top_cell, x1, band[0], x2, band[1])
                for kind, side in sides.items():
                    for lane in range(2, counts[kind], 2):
                        y1, y2 = side.span(*side.band(lane))
                        via2(top_cell, x1, y1, x2, y2)
                continue
            for kind, side in sides.items():
                if not striped[kind]:
                    continue
                side.box(MET3, x1, middle(1) + 0.35, x2, middle(side.rows) + 0.35)
                for lane in range(1, min(counts[kind], side.rows - 1) + 1, 2):
                    y1, y2 = side.span(*side.band(lane))
                    via2(top_cell, x1, y1, x2, y2)

    # thick-oxide marker
    cell_top, cell_bottom = sides["p"].outer, sides["n"].y(sides["n"].outer)
    top_cell.box(HVI, left, cell_bottom, right, cell_top)

    # ports
    centre = (left + right) / 2
    rail_middle = sum(RAIL) / 2
    for layer in (MET1, MET2):
        top_cell.label(layer, "vdd", centre, cell_top - 1.0)
        top_cell.label(layer, "vss", centre, cell_bottom + 1.0)
    top_cell.label(MET1, "det_n", left + 0.5, rail_middle)
    top_cell.label(MET2, "fire", columns[0]["end"] + 1.0, rail_middle)
    top_cell.label(MET2, "on_n", columns[1]["end"] + 1.0, rail_middle)
    top_cell.label(MET1, "on_n", last - 0.5, rail_middle)
    top_cell.label(MET2, "gate", last - 0.5, rail_middle)
    top_cell.label(MET2, "gate", columns[2]["start"] + 0.5, rail_middle)

    extent = top_cell.cell.dbbox()
    write(layout, top_cell, "driver", (700, min(1200, round(700 * extent.height() / extent.width()))))


if __name__ == "__main__":
    main()
