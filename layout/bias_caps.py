# Draws bias_caps into build/gds/bias_caps.gds and its picture into doc/
from klayout import db

from sky130 import MET3, CAPM, VIA3, MET4, Cell, area, new_layout, write

# units
# 28 x 28 um of capm on a 29.6 um pitch. Met3 encloses capm by 0.2 um, as the kit's own
# array does, so the 1.2 um gap between plates of different columns keeps capm 1.4 um from
# unrelated met3 (capm.2b, 1.34 um in Magic).
UNIT = 28.0
SURROUND = 0.2
GAP = 1.2
PITCH = UNIT + 2 * SURROUND + GAP
ROWS = 5

# columns
# Every column holds one half's units on one met3 strip: four columns of five above bias (A)
# and four of four below it (B), whose spare slot in the middle row is a dummy. ABBAABBA with
# those dummies puts both halves' centroids exactly on the middle of the array, in x and in y.
# Every column meets the top and bottom edges alike, so only the two end columns are dummies.
# Ten columns are 294.8 um wide. Four rows would need nine active columns, or eleven with the
# end dummies (324.4 um), which is wider than the 314.4 um over the core.
COLUMNS = "D" + "ABBA" * 2 + "D"
SPARE_ROW = ROWS // 2

# via3 over the top plates
# Cuts on a 1 um grid keep the Magic extraction light. Each cut feeds about 1 um2 of plate,
# so the plate's own resistance drops out.
CUT, CUT_PITCH, CUT_INSET = 0.2, 1.0, 0.3

# rail spines
# The pair charges by about 3 V in 1 ns through 31.8 pF above bias and 25.4 pF below, so we
# size every strap for 0.1 A, which needs 2.8 um of met3 at 36 mA/um. The spines are 10 um
# wide, so the vdd spine (236 um) is 0.047 Ohm/sq x 24 sq = 1.1 Ohm end to end and the vss
# spine (295 um) 1.4 Ohm. Fed from one end with the load spread along it, a spine acts as
# about a third of that, 0.37 and 0.46 Ohm, or 12 ps with its half's capacitance. Each column
# strip is 28.4 um of met3 over 148 um, 0.24 Ohm, and the bias sheet on met4 is 235 um by
# 146 um, 0.09 Ohm end to end with the four dummy holes.
SPINE = 10.0

# met4 clearance around a middle-row dummy, above the 0.4 um of m4.5ab for wide met4
CLEAR = 0.5


def main():
    layout = new_layout()
    caps = Cell(layout, "bias_caps")
    height = (ROWS - 1) * PITCH + UNIT
    strip_low, strip_high = -SURROUND, height + SURROUND
    vdd_spine = (strip_low - GAP - SPINE, strip_low - GAP)
    vss_spine = (strip_high + GAP, strip_high + GAP + SPINE)

    # units and column strips
    # Upper-half columns (A) reach down to the vdd spine, lower-half columns (B) and the
    # dummies up to the vss spine.
    for column, role in enumerate(COLUMNS):
        x = column * PITCH
        low = vdd_spine[1] if role == "A" else strip_low
        high = strip_high if role == "A" else vss_spine[0]
        caps.box(MET3, x - SURROUND, low, x + UNIT + SURROUND, high)
        for row in range(ROWS):
            y = row * PITCH
            caps.box(CAPM, x, y, x + UNIT, y + UNIT)
            caps.grid(VIA3, x + CUT_INSET, y + CUT_INSET, x + UNIT - CUT_INSET, y + UNIT - CUT_INSET,
                      CUT, CUT_PITCH)

    # end dummies
    # Each end dummy's top plate climbs on met4 to the vss spine, so the dummy is shorted out
    # at vss and adds nothing to bias.
    for column in (0, len(COLUMNS) - 1):
        x = column * PITCH
        caps.box(MET4, x, 0, x + UNIT, vss_spine[1] - 0.5)
        caps.row(VIA3, x + 1.0, x + UNIT - 1.0, vss_spine[0] + 1.0, vss_spine[0] + 1.0 + CUT,
                 CUT, 1.0)

    # middle-row dummies
    # Each one's top plate drops through via3 in the row gap above it to its own column strip,
    # which is vss, so it is shorted out like the end dummies.
    holes = db.Region()
    for column, role in enumerate(COLUMNS):
        if role != "B":
            continue
        x, y = column * PITCH, SPARE_ROW * PITCH
        cut = y + UNIT + (PITCH - UNIT - CUT) / 2
        caps.box(MET4, x, y, x + UNIT, cut + CUT + 0.1)
        caps.row(VIA3, x + 1.0, x + UNIT - 1.0, cut, cut + CUT, CUT, 1.0)
        holes += area(db.DBox(x - CLEAR, y - CLEAR, x + UNIT + CLEAR, cut + CUT + 0.1 + CLEAR))

    # spines
    first, last = COLUMNS.index("A"), COLUMNS.rindex("A")
    caps.box(MET3, first * PITCH - SURROUND, vdd_spine[0], last * PITCH + UNIT + SURROUND, vdd_spine[1])
    caps.box(MET3, -SURROUND, vss_spine[0], (len(COLUMNS) - 1) * PITCH + UNIT + SURROUND, vss_spine[1])

    # bias sheet over the active units
    left, right = PITCH, (len(COLUMNS) - 2) * PITCH + UNIT
    caps.region(MET4, area(db.DBox(left, 0, right, height)) - holes)

    # ports
    middle = (left + right) / 2
    caps.label(MET3, "vdd", middle, sum(vdd_spine) / 2)
    caps.label(MET3, "vss", middle, sum(vss_spine) / 2)
    caps.label(MET4, "bias", middle, height / 2)

    write(layout, caps, "bias_caps", (1200, 720))


main()
