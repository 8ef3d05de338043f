# Layers, rule values and drawing primitives shared by the layout scripts
import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).parent.parent
GDS_DIR = ROOT / "build" / "gds"
DOC_DIR = ROOT / "doc"

# layers
DNWELL, NWELL = (64, 18), (64, 20)
DIFF, TAP, POLY, LICON = (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, CAPM, VIA3, MET4 = (69, 44), (70, 20), (89, 44), (70, 44), (71, 20)
NSDM, PSDM, NPC, HVI, HVNTM = (93, 44), (94, 20), (95, 20), (75, 20), (125, 20)
RPM, URPM, POLYRES = (86, 20), (79, 20), (66, 13)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# thick-oxide marker past the outer edge of any diff or tap that it covers (hvdifftap.22)
HVI_OVER = 0.18

# sheet resistance for the hand figures beside each drawing, Ohm per square
SHEET = {LI: 12.8, MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047}


class Cell:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))

    def column(self, layer, x1, x2, y1, y2, size, pitch):
        """Cuts of size on pitch, centred between y1 and y2; returns the span that they cover."""
        count = int((y2 - y1 - size) / pitch + 1e-9) + 1
        start = snap(y1 + (y2 - y1 - size - (count - 1) * pitch) / 2)
        for n in range(count):
            self.box(layer, x1, start + n * pitch, x2, start + n * pitch + size)
        return start, start + (count - 1) * pitch + size

    def row(self, layer, x1, x2, y1, y2, size, pitch):
        count = int((x2 - x1 - size) / pitch + 1e-9) + 1
        start = snap(x1 + (x2 - x1 - size - (count - 1) * pitch) / 2)
        for n in range(count):
            self.box(layer, start + n * pitch, y1, start + n * pitch + size, y2)

    def grid(self, layer, x1, y1, x2, y2, size, pitch):
        count = int((y2 - y1 - size) / pitch + 1e-9) + 1
        start = snap(y1 + (y2 - y1 - size - (count - 1) * pitch) / 2)
        for n in range(count):
            self.row(layer, x1, x2, start + n * pitch, start + n * pitch + size, size, pitch)

    def place(self, child, x, y, mirrored=False, count=1, pitch=0.0):
        transform = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), transform,
                                           db.DVector(pitch, 0), db.DVector(0, 0), count, 1))


def finger_stripe(cell, x, role, finger, width=0.29):
    """A source or drain stripe at x of a row of fingers with their gate contacts below.

    Outer stripes run on into the strap beyond the row and take vias up to the band over the far
    half; inner stripes take vias up to the band over the near half.
    """
    low, high = cell.column(LICON, x + 0.06, x + 0.23, 0.2, finger - 0.2, 0.17, 0.34)
    cell.box(LI, x + 0.06, low - 0.08, x + 0.23, high + 0.08)
    cell.column(MCON, x + 0.06, x + 0.23, low, high, 0.17, 0.36)
    if role == "outer":
        cell.box(MET1, x, 0, x + width, finger + 0.5)
        cell.column(VIA, x + 0.07, x + 0.22, finger / 2 + 0.4, finger - 0.3, 0.15, 0.5)
    else:
        cell.box(MET1, x, 0, x + width, finger - 0.1)
        cell.column(VIA, x + 0.07, x + 0.22, 0.3, finger / 2 - 0.4, 0.15, 0.5)


def snap(value):
    return round(value / 0.005) * 0.005


def area(box):
    return db.Region(box.to_itype(0.001))


def ring(cell, box, width):
    """A contacted tap ring inside box, with li along its middle."""
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    for side in (db.DBox(x1, y1, x2, y1 + width), db.DBox(x1, y2 - width, x2, y2),
                 db.DBox(x1, y1, x1 + width, y2), db.DBox(x2 - width, y1, x2, y2)):
        cell.box(TAP, side.left, side.bottom, side.right, side.top)
    middle = width / 2
    for y in (y1 + middle, y2 - middle):
        cell.row(LICON, x1 + 0.3, x2 - 0.3, y - 0.085, y + 0.085, 0.17, 0.34)
    for x in (x1 + middle, x2 - middle):
        cell.column(LICON, x - 0.085, x + 0.085, y1 + width + 0.2, y2 - width - 0.2, 0.17, 0.34)
    centre = box.enlarged(-middle + 0.125, -middle + 0.125)
    cell.region(LI, area(centre) - area(centre.enlarged(-0.25, -0.25)))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, cell, name, size=(1600, 400)):
    """Writes build/gds/NAME.gds and doc/NAME_layout.png, and prints the cell's extent."""
    gds = GDS_DIR / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    extent = cell.cell.dbbox()
    print(f"{name}: {extent.width():.2f} x {extent.height():.2f} um, {extent.area():.0f} um2")
    picture(gds, DOC_DIR / f"{name}_layout.png", size)


def picture(gds, path, size=(1600, 400)):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), *size)


def tap_ring(cell, box, width, implant=PSDM):
    """A contacted tap ring, as ring draws it, with its implant and met1 over the whole band."""
    ring(cell, box, width)
    cell.region(implant, area(box.enlarged(0.125, 0.125)) - area(box.enlarged(-width - 0.125, -width - 0.125)))
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    middle = width / 2
    for y in (y1 + middle, y2 - middle):
        cell.row(MCON, x1 + 0.3, x2 - 0.3, y - 0.085, y + 0.085, 0.17, 0.36)
    for x in (x1 + middle, x2 - middle):
        cell.column(MCON, x - 0.085, x + 0.085, y1 + width + 0.2, y2 - width - 0.2, 0.17, 0.36)
    cell.region(MET1, area(box) - area(box.enlarged(-width, -width)))


HEAD = 2.08                              # res_xhigh_po contact head beyond the body


def xhigh_po(cell, x, y, width, length):
    """A vertical res_xhigh_po from its lower-left corner, with both heads contacted up to met1.

    The body (POLYRES) is width by length, as Magic extracts it, and each head is 2.08 um of poly
    holding 0.19 by 2.0 um contacts (licon.1b, licon.1c).
    """
    top = y + 2 * HEAD + length
    cell.box(POLY, x, y, x + width, top)
    cell.box(POLYRES, x, y + HEAD, x + width, top - HEAD)
    cell.box(NPC, x - 0.095, y - 0.095, x + width + 0.095, top + 0.095)
    implant = db.DBox(x - 0.2, y - 0.2, x + width + 0.2, top + 0.2)
    if implant.width() < 1.27:
        implant = implant.enlarged((1.27 - implant.width()) / 2, 0)
    for layer in (URPM, PSDM):
        cell.box(layer, implant.left, implant.bottom, implant.right, implant.top)
    for low, li_low, li_high in ((y + 0.08, y, y + HEAD + 0.08), (top - HEAD, top - HEAD - 0.08, top)):
        cell.row(LICON, x + 0.08, x + width - 0.08, low, low + 2.0, 0.19, 0.36)
        cell.box(LI, x, li_low, x + width, li_high)
        cell.grid(MCON, x + 0.03, low + 0.03, x + width - 0.03, low + 1.97, 0.17, 0.36)
        cell.box(MET1, x, low, x + width, low + 2.0)
