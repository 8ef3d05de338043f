# Draws rc_detect into build/gds/rc_detect.gds and its picture into doc/
import klayout.db as db

from status_sense import Strip, tap_column, implants
from sky130 import (NWELL, MET1, VIA, MET2, VIA2, MET3, CAPM, VIA3, MET4, NSDM, PSDM, HVI, HVI_OVER, URPM,
                    HEAD, Cell, area, new_layout, write, tap_ring, xhigh_po)

# devices
# Width and length in um, as in cells/rc_detect.spice. The 10 um fingers keep every NMOS
# within a few um of the tap ring.
DETECT_N = (10.0, 0.5, 5)                # xmn, finger width, length and fingers
DETECT_P = (0.42, 1.0)                   # xmp
INJECT_P = (2.0, 0.5)                    # xmi
CLAMP_N = (0.42, 1.0)                    # xmhl, xmql
CLAMP_P = (4.0, 0.5)                     # xmhh, xmqh
HOLD_P = (2.0, 0.5)                      # xmhp
HOLD_N = (0.42, 2.0)                     # xmhn
HOLD_PULL = (2.0, 0.5)                   # xmhd
CLEAR_P = (1.0, 0.5)                     # xmqp
CLEAR_N = (2.0, 0.5)                     # xmqn
CAP_DIODE = (1.0, 0.5)                   # xmqd
GUARD_N = (10.0, 0.5, 3)                 # xmclr, finger width, length and fingers
GAP = 0.7                                # between strips

# resistors
# One array of 0.35 x 34 um segments in one orientation, a dummy tied to vss at each end.
# Each chain is (segments, left net, right net), or a run of dummies tied to vss where both nets
# are None, which keeps the chains after it where their pads expect them. The right end is
# always a head next to the channel; the left end is too for an even count, and otherwise a far
# head, which only vdd and vss can reach.
SEGMENT_W, SEGMENT_L, SEGMENT_PITCH = 0.35, 34.0, 1.5
CHAINS = [(7, "vdd", "hold_rc"),        # xrh1 to xrh7
          (6, None, None),               # dummies where the hold chain was longer
          (6, "clear_n", "vdd"),         # xrq1 to xrq6
          (2, "vdd", "reserve"),         # xrv1, xrv2
          (2, "rc", "vss")]              # xr1, xr2
ARRAY_X, ARRAY_Y = 5.5, 1.0               # the array ends where the pads above expect its heads

# MIM units, capm side in um
# The rc and vss bottom plates sit next to the channel. The hold and reserve top plates climb
# on met4 through the lane that the smaller guard unit leaves beside the edge capacitor.
EDGE_CAP = 22.0                          # xc1, vdd over rc
GUARD_CAP = 16.0                         # xcq, clear_n over fire
HOLD_CAP = 22.0                          # xch1, hold_rc over on_n
RESERVE_CAP = 22.0                       # xcv, reserve over vss
SURROUND = 0.2                           # met3 beyond capm
PLATE_GAP = 1.2                          # met3 to met3 between units, capm 1.6 apart
CUT, CUT_PITCH, CUT_INSET = 0.2, 1.0, 0.3

# channel
# One met2 track a net from the bottom up, device stubs on met1 from above, and resistor heads
# and capacitor plates on met3 from below. Tracks 1 um wide carry the fast currents.
ORDER = ["rc", "vdd", "reserve", "clear_n", "hold_rc", "vss", "clear", "hold", "inj_n", "det_n"]
WIDE = {"rc": 1.0, "vdd": 1.0, "vss": 1.0, "det_n": 1.0}
TRACK, SPACE = 0.4, 0.3
RING = 0.41

# Currents and wires
# A strike pushes about 10 mA through the edge capacitor into rc, and rc's clamp below vss
# carries 4 mA. The rc plate drops through 30 via2 straight onto its 1 um track under the
# guard NMOS, whose drain stub is 9.5 um of 0.26 um met1 and half a 10 um stripe, about 5 Ohm,
# or 20 mV at 4 mA. det_n runs from the three drain stubs of the detector NMOS (0.65 Ohm in
# parallel) along 41 um of 1 um track to its port, 5.1 Ohm, or 1.5 ps with the 0.3 pF of the
# driver's first stage. vss is a 46 um track of 1 um tied to the ring at both ends (5.8 Ohm end
# to end, 1.5 Ohm to the middle) and the 0.41 um met1 ring. vdd reaches the edge capacitor's
# top plate along 35 um of 1 um track (4.4 Ohm, 44 mV at 10 mA) and six via2 and six via3.
# No strap carries more than 15 mA, under 36 mA per um of its width.


def fingers(count, length, gate, first, second):
    """Strip items of a multi-finger device, stripes alternating from first."""
    items = [first]
    for n in range(count):
        items += [(gate, length), second if n % 2 == 0 else first]
    return items


def cut(cell, layer, x, y, size=0.2):
    cell.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mim(cell, x, y, size):
    """A cap_mim_m3_1 unit from its capm corner, with via3 over the whole top plate and a met4 sheet."""
    cell.box(MET3, x - SURROUND, y - SURROUND, x + size + SURROUND, y + size + SURROUND)
    cell.box(CAPM, x, y, x + size, y + size)
    cell.grid(VIA3, x + CUT_INSET, y + CUT_INSET, x + size - CUT_INSET, y + size - CUT_INSET, CUT, CUT_PITCH)
    cell.box(MET4, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    return db.DBox(x, y, x + size, y + size)


def main():
    layout = new_layout()
    cell = Cell(layout, "rc_detect")

    # MIM units
    left_column = max(GUARD_CAP, HOLD_CAP) + 2 * SURROUND
    right_x = left_column + PLATE_GAP
    right_column = max(EDGE_CAP, RESERVE_CAP) + 2 * SURROUND
    ring_right = right_x + right_column + 0.3
    array_top = ARRAY_Y + 2 * HEAD + SEGMENT_L
    near = array_top
    far = near - max(EDGE_CAP, GUARD_CAP) - 2 * SURROUND - PLATE_GAP
    guard_cap = mim(cell, SURROUND, near - GUARD_CAP, GUARD_CAP)
    edge_cap = mim(cell, right_x + SURROUND, near - EDGE_CAP, EDGE_CAP)
    hold_cap = mim(cell, SURROUND, far - HOLD_CAP, HOLD_CAP)
    reserve_cap = mim(cell, right_x + SURROUND, far - RESERVE_CAP, RESERVE_CAP)
    lane = (guard_cap.right + SURROUND, edge_cap.left - SURROUND)
    assert lane[1] - lane[0] > 5.0, "the guard unit must leave a lane for two met4 routes"

    # resistor array
    segments = sum(count for count, _, _ in CHAINS) + 2
    xs = [ARRAY_X + n * SEGMENT_PITCH for n in range(segments)]
    for x in xs:
        xhigh_po(cell, x, ARRAY_Y, SEGMENT_W, SEGMENT_L)
    cell.box(URPM, xs[0] - 0.46, ARRAY_Y - 0.2, xs[-1] + SEGMENT_W + 0.46, array_top + 0.2)
    # psdm runs on into the ring's, since a gap would be under its 0.38 um spacing
    cell.box(PSDM, xs[0] - 0.46, RING, xs[-1] + SEGMENT_W + 0.46, array_top + 0.2)

    # heads and joins
    # Near heads face the channel and far heads the ring's lower side.
    ends = []                            # (segment, side, net)
    first = 1
    for count, left_net, right_net in CHAINS:
        last = first + count - 1
        if left_net is None:
            for n in range(first, last + 1):
                cell.box(MET1, xs[n], RING / 2, xs[n] + SEGMENT_W, array_top - 0.08)
            first = last + 1
            continue
        for n in range(first, last):
            side = "far" if (last - 1 - n) % 2 == 0 else "near"
            y1, y2 = (ARRAY_Y + 0.08, ARRAY_Y + 0.5) if side == "far" else (array_top - 0.5, array_top - 0.08)
            cell.box(MET1, xs[n], y1, xs[n + 1] + SEGMENT_W, y2)
        ends.append((first, "near" if count % 2 == 0 else "far", left_net))
        ends.append((last, "near", right_net))
        first = last + 1

    # dummies: met1 over the body from head to head and down into the ring
    for n in (0, segments - 1):
        cell.box(MET1, xs[n], RING / 2, xs[n] + SEGMENT_W, array_top - 0.08)

    # Far vdd heads hang on a met2 bus fed by a met1 riser beside the left dummy.
    far_vdd = [n for n, side, net in ends if side == "far" and net == "vdd"]
    riser_x = 0.8
    bus = (ARRAY_Y + 1.0, ARRAY_Y + 1.4)
    for n, side, net in ends:
        if side == "far":
            assert net in ("vdd", "vss"), "a far head can only reach vdd or vss"
            if net == "vss":
                cell.box(MET1, xs[n], RING / 2, xs[n] + SEGMENT_W, ARRAY_Y + 0.5)
            else:
                cut(cell, VIA, xs[n] + SEGMENT_W / 2, sum(bus) / 2, 0.15)
    if far_vdd:
        cell.box(MET2, riser_x, bus[0], xs[max(far_vdd)] + SEGMENT_W, bus[1])
        cut(cell, VIA, riser_x + 0.175, sum(bus) / 2, 0.15)

    # channel tracks, from the bottom up
    bottom = array_top + 2.3
    spans = {}
    y = bottom
    for net in ORDER:
        track = WIDE.get(net, TRACK)
        spans[net] = (y, y + track)
        y += track + SPACE
    channel_top = y - SPACE
    row_y = channel_top + 0.7

    # device row
    # PMOS in one n-well on the left, from its tap column; NMOS on the right, the guard
    # device last, over the rc plate.
    stubs = []
    x = 2.0
    tap_column(cell, x, row_y, CLAMP_P[0], NSDM, "vdd", stubs)
    well_left = x
    x += 1.0
    p_items = [
        (CLAMP_P[0], ["hold_rc", ("vdd", CLAMP_P[1]), "vdd", ("vdd", CLAMP_P[1]), "clear_n"]),
        (INJECT_P[0], ["rc", ("inj_n", INJECT_P[1]), "vdd"]),
        (HOLD_P[0], ["hold", ("hold_rc", HOLD_P[1]), "vdd"]),
        (DETECT_P[0], ["det_n", ("rc", DETECT_P[1]), "vdd"]),
        (CLEAR_P[0], ["clear", ("clear_n", CLEAR_P[1]), "reserve"]),
    ]
    strips = []
    for strip_w, items in p_items:
        strips.append(Strip(cell, x, row_y, strip_w, items, "p"))
        x = strips[-1].box.right + GAP
    well_right = strips[-1].box.right
    well_top = row_y + max(strip_w for strip_w, _ in p_items)
    cell.region(NWELL, area(db.DBox(well_left - 0.4, row_y - 0.4, well_right + 0.4, well_top + 0.4)))
    n_items = [
        (CLAMP_N[0], ["hold_rc", ("vss", CLAMP_N[1]), "vss", ("vss", CLAMP_N[1]), "clear_n"]),
        (HOLD_N[0], ["hold", ("hold_rc", HOLD_N[1]), "vss"]),
        (HOLD_PULL[0], ["det_n", ("hold", HOLD_PULL[1]), "vss"]),
        (CLEAR_N[0], ["clear", ("clear_n", CLEAR_N[1]), "vss"]),
        (CAP_DIODE[0], ["clear", ("clear", CAP_DIODE[1]), "vss"]),
        (DETECT_N[0], fingers(DETECT_N[2], DETECT_N[1], "rc", "det_n", "vss")),
        (GUARD_N[0], fingers(GUARD_N[2], GUARD_N[1], "clear", "vss", "rc")),
    ]
    n_length = sum(0.4 if isinstance(item, str) else item[1] for _, items in n_items for item in items)
    n_length += GAP * (len(n_items) - 1)
    x = max(well_right + 1.5, ring_right - RING - 1.0 - n_length)
    n_strips = []
    for strip_w, items in n_items:
        n_strips.append(Strip(cell, x, row_y, strip_w, items, "n"))
        x = n_strips[-1].box.right + GAP
    assert n_strips[-1].box.right + 0.37 <= ring_right - RING, "the NMOS row runs into the ring"
    strips += n_strips
    implants(cell, strips)
    for strip in strips:
        stubs += strip.stubs
    row_top = row_y + max(strip_w for strip_w, _ in p_items + n_items)

    # top plate pads
    # Each top plate reaches its track on met4 and drops to it through a met3 pad. The far
    # units' routes run up the lane, where no top plate of the near units lies.
    pads = []                            # (x1, x2, net, lower end of the met4)
    pads.append((guard_cap.left + 7.2, guard_cap.left + 8.6, "clear_n", guard_cap.top - 0.3))
    pads.append((lane[0] + 0.5, lane[0] + 1.9, "hold_rc", hold_cap.top - 2.0))
    pads.append((lane[1] - 1.2, lane[1] - 0.2, "reserve", reserve_cap.top - 2.0))
    cell.box(MET4, lane[1] - 1.2, reserve_cap.top - 2.0, reserve_cap.left + 1.0, reserve_cap.top - 0.2)

    # near heads rise on met3 to their tracks
    risers = []
    for n, side, net in ends:
        if side != "near":
            continue
        x = xs[n]
        middle = x + SEGMENT_W / 2
        if net == "vss":
            assert n + 1 == segments - 1, "a near vss head must sit next to the right dummy"
            cell.box(MET1, x, array_top - 0.5, xs[n + 1] + SEGMENT_W, array_top - 0.08)
            continue
        cell.box(MET1, x, array_top - 1.0, x + SEGMENT_W, array_top + 1.2)
        cut(cell, VIA, middle, array_top + 1.025, 0.15)
        cell.box(MET2, middle - 0.2, array_top + 0.85, middle + 0.2, array_top + 1.95)
        cut(cell, VIA2, middle, array_top + 1.7)
        risers.append((middle, net))

    # The vdd pad and the rc tab take the via2 onto the track for the risers that they cover.
    vdd_risers = [x for x, net in risers if net == "vdd"]
    pads.append((min(vdd_risers) - 1.2, max(vdd_risers) + 0.4, "vdd", edge_cap.top - 0.3))
    rc_riser = [x for x, net in risers if net == "rc"][0]
    rc_tab = (rc_riser - 0.4, min(rc_riser + 5.8, edge_cap.right - 1.0))

    for middle, net in risers:
        low, high = spans[net]
        cell.box(MET3, middle - 0.2, array_top + 1.535, middle + 0.2, high)
        if net not in ("vdd", "rc"):
            cut(cell, VIA2, middle, low + 0.2)

    for x1, x2, net, met4_low in pads:
        low, high = spans[net]
        middle = (x1 + x2) / 2
        cell.box(MET3, x1, low - 0.1, x2, high + 0.1)
        cell.grid(VIA2, x1 + 0.1, low + 0.1, middle - 0.1, high - 0.1, 0.2, 0.4)
        cell.grid(VIA3, middle + 0.1, low + 0.1, x2 - 0.1, high - 0.1, 0.2, 0.4)
        cell.box(MET4, x1, met4_low, x2, high + 0.1)

    # rc plate tab, up to the rc track under the guard NMOS
    low, high = spans["rc"]
    cell.box(MET3, rc_tab[0], edge_cap.top, rc_tab[1], high)
    cell.grid(VIA2, rc_tab[0] + 0.1, low + 0.1, rc_tab[1] - 0.1, high - 0.1, 0.2, 0.4)

    # tracks and stubs
    reach = {
        "vss": [0.2, ring_right - 0.2],
        "vdd": [riser_x + 0.175],
        "rc": list(rc_tab),
        "det_n": [0.6],
        "inj_n": [0.6],
    }
    for x, net in risers:
        reach.setdefault(net, []).append(x)
    for x1, x2, net, _ in pads:
        reach.setdefault(net, []).extend([x1, x2])
    extents = {}
    for net in ORDER:
        low, high = spans[net]
        points = [x for x, _, name in stubs if name == net] + reach.get(net, [])
        extents[net] = (min(points) - 0.2, max(points) + 0.2)
        cell.box(MET2, extents[net][0], low, extents[net][1], high)
    for x, stub_top, net in stubs:
        low, high = spans[net]
        first_via, _ = cell.column(VIA, x - 0.075, x + 0.075, low + 0.085, high - 0.085, 0.15, 0.32)
        cell.box(MET1, x - 0.13, first_via - 0.085, x + 0.13, stub_top)

    # vdd riser from the far bus, and vss into both sides of the ring
    low, high = spans["vdd"]
    cell.box(MET1, riser_x, bus[0] - 0.1, riser_x + 0.35, high)
    cell.column(VIA, riser_x + 0.1, riser_x + 0.25, low + 0.085, high - 0.085, 0.15, 0.32)
    low, high = spans["vss"]
    for x in (RING / 2, ring_right - RING / 2):
        cell.column(VIA, x - 0.075, x + 0.075, low + 0.085, high - 0.085, 0.15, 0.32)

    # vss plate into the ring's right side
    tab = (ARRAY_Y, reserve_cap.top - 1.0)
    cell.box(MET3, reserve_cap.right, tab[0], ring_right, tab[1])
    cell.box(MET2, ring_right - RING, tab[0], ring_right, tab[1])
    cell.column(VIA2, ring_right - 0.305, ring_right - 0.105, tab[0] + 0.1, tab[1] - 0.1, 0.2, 0.4)
    cell.column(VIA, ring_right - 0.28, ring_right - 0.13, tab[0] + 0.1, tab[1] - 0.1, 0.15, 0.32)

    # vss tap ring, with met1 over it
    ring_box = db.DBox(0, 0, ring_right, row_top + 0.5 + RING)
    tap_ring(cell, ring_box, RING)
    cell.region(HVI, area(ring_box.enlarged(HVI_OVER, HVI_OVER)))

    # ports and probed nets
    cell.label(MET1, "vss", ring_right / 2, RING / 2)
    cell.label(MET3, "fire", SURROUND / 2, (guard_cap.bottom + guard_cap.top) / 2)
    cell.label(MET3, "on_n", SURROUND / 2, (hold_cap.bottom + hold_cap.top) / 2)
    for net in ORDER:
        if net != "vss":
            x = 1.2 if net in ("det_n", "inj_n", "vdd") else sum(extents[net]) / 2
            cell.label(MET2, net, x, sum(spans[net]) / 2)

    write(layout, cell, "rc_detect", (800, 1200))


if __name__ == "__main__":
    main()
