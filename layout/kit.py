import os

import klayout.db as db

# sky130 layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
RPM = (86, 20)

LABELS = {MET1: (MET1_LABEL, MET1_PIN), MET2: (MET2_LABEL, MET2_PIN),
          MET3: (MET3_LABEL, MET3_PIN), MET4: (MET4_LABEL, MET4_PIN)}

PNP_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                       "pymacros", "cells", "fixed_devices", "bjt", "pnp",
                       "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
PNP_SIZE = 6.7  # cells at this pitch leave 0.26 between collector taps, under the 0.27 rule

# transistor geometry
GATE_SPACE = 0.28      # licon 0.17 with 0.055 to each gate
END_DIFF = 0.29        # licon 0.17, 0.055 to the gate, 0.065 of diff beyond
HEAD = 0.485           # poly beyond diff up to the end of the gate contact
WELL_MARGIN = 0.18
IMPLANT_MARGIN = 0.125


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """a cell with shapes given in um"""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layer(spec)).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, metal, text, x, y, pin_box=None):
        text_layer, pin_layer = LABELS[metal]
        self.cell.shapes(self.layer(text_layer)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        if pin_box is not None:
            self.box(pin_layer, *pin_box)

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


def cuts(canvas, layer, x0, y0, x1, y1, size, space, margin_x, margin_y=None):
    """fill a box with square cuts, centred, keeping the given margins"""
    if margin_y is None:
        margin_y = margin_x
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin_x - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin_y - size) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            canvas.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


# vias, each drawn over a box that the caller's metals already cover
def via1(canvas, x0, y0, x1, y1):
    canvas.box(MET1, x0, y0, x1, y1)
    canvas.box(MET2, x0, y0, x1, y1)
    cuts(canvas, VIA1, x0, y0, x1, y1, 0.15, 0.17, 0.085)


def via2(canvas, x0, y0, x1, y1):
    canvas.box(MET2, x0, y0, x1, y1)
    canvas.box(MET3, x0, y0, x1, y1)
    cuts(canvas, VIA2, x0, y0, x1, y1, 0.2, 0.2, 0.085)


def via3(canvas, x0, y0, x1, y1):
    canvas.box(MET3, x0, y0, x1, y1)
    canvas.box(MET4, x0, y0, x1, y1)
    cuts(canvas, VIA3, x0, y0, x1, y1, 0.2, 0.2, 0.09)


def via_stack(canvas, x0, y0, x1, y1, top, bottom=1):
    """via arrays over one box from met{bottom} up to met{top}"""
    for level, via in ((1, via1), (2, via2), (3, via3)):
        if bottom <= level < top:
            via(canvas, x0, y0, x1, y1)


def via_point(canvas, x, y, top, size=0.4):
    """stack from met1 up to met2, met3 or met4 at a point"""
    half = size / 2
    box = (x - half, y - half, x + half, y + half)
    via1(canvas, *box)
    if top >= 3:
        via2(canvas, *box)
    if top >= 4:
        via3(canvas, *box)


def diff_contacts(canvas, x_centre, y0, y1):
    """licon column on diffusion, li and met1 strips over it; returns the met1 strip"""
    canvas.box(LI, x_centre - 0.085, y0 + 0.04, x_centre + 0.085, y1 - 0.04)
    n = int((y1 - y0 - 0.24 - 0.17) / 0.34 + 1e-6) + 1
    start = snap((y0 + y1) / 2 - ((n - 1) * 0.34 + 0.17) / 2)
    for j in range(n):
        canvas.box(LICON, x_centre - 0.085, start + j * 0.34, x_centre + 0.085, start + j * 0.34 + 0.17)
    n = int((y1 - y0 - 0.3 - 0.17) / 0.36 + 1e-6) + 1
    start = snap((y0 + y1) / 2 - ((n - 1) * 0.36 + 0.17) / 2)
    for j in range(n):
        canvas.box(MCON, x_centre - 0.085, start + j * 0.36, x_centre + 0.085, start + j * 0.36 + 0.17)
    return canvas.box(MET1, x_centre - 0.115, y0 + 0.04, x_centre + 0.115, y1 - 0.04)


def finger_length(nf, l):
    """diffusion length of nf fingers of gate length l on one diffusion"""
    return 2 * END_DIFF + nf * l + (nf - 1) * GATE_SPACE


def fingers(canvas, x, y, w, l, heads):
    """diffusion, gates and contacts of len(heads) fingers side by side, lower left corner at (x, y)

    Each entry of heads puts that finger's gate contact above ("top") or below
    ("bottom") the diffusion. Returns the x centres of the source and drain
    columns, their met1 strips, each finger's gate head (met1) and the diffusion's length.
    """
    nf = len(heads)
    length = finger_length(nf, l)
    canvas.box(DIFF, x, y, x + length, y + w)
    columns = [snap(x + END_DIFF - 0.145)]
    gates = []
    gx = x + END_DIFF
    for finger, head in enumerate(heads):
        if head == "top":
            canvas.box(POLY, gx, y - 0.13, gx + l, y + w + HEAD)
            hy0, hy1 = y + w + 0.235, y + w + 0.405
        else:
            canvas.box(POLY, gx, y - HEAD, gx + l, y + w + 0.13)
            hy0, hy1 = y - 0.405, y - 0.235
        nc = max(1, int((l - 0.16 - 0.17) / 0.34 + 1e-6) + 1)
        start = snap(gx + l / 2 - ((nc - 1) * 0.34 + 0.17) / 2)
        for i in range(nc):
            canvas.box(LICON, start + i * 0.34, hy0, start + i * 0.34 + 0.17, hy1)
        canvas.box(NPC, gx - GATE_SPACE / 2, hy0 - 0.1, gx + l + GATE_SPACE / 2, hy1 + 0.1)
        canvas.box(LI, gx, hy0, gx + l, hy1)
        nm = max(1, int((l - 0.12 - 0.17) / 0.36 + 1e-6) + 1)
        start = snap(gx + l / 2 - ((nm - 1) * 0.36 + 0.17) / 2)
        for i in range(nm):
            canvas.box(MCON, start + i * 0.36, hy0, start + i * 0.36 + 0.17, hy1)
        gates.append(canvas.box(MET1, gx, hy0 - 0.03, gx + l, hy1 + 0.03))
        gx += l
        columns.append(snap(gx + GATE_SPACE / 2 if finger < nf - 1 else gx + 0.145))
        gx += GATE_SPACE
    strips = [diff_contacts(canvas, cx, y, y + w) for cx in columns]
    return columns, strips, gates, length


def mos(canvas, x, y, polarity, w, l, nf, lvt=False, well=True, heads="top"):
    """fingers of one width and length side by side on one diffusion, with implants and well

    The diffusion's lower left corner is at (x, y). heads is "top", "bottom" or
    "alternate" (top first). Returns the x centres of the nf + 1 source and drain
    columns, their met1 strips, each finger's gate head box (met1), the diffusion's
    length and the outline of the implants and well.
    """
    if heads == "alternate":
        sides = ["top" if finger % 2 == 0 else "bottom" for finger in range(nf)]
    else:
        sides = [heads] * nf
    columns, strips, gates, length = fingers(canvas, x, y, w, l, sides)

    implant = NSDM if polarity == "n" else PSDM
    canvas.box(implant, x - IMPLANT_MARGIN, y - IMPLANT_MARGIN, x + length + IMPLANT_MARGIN, y + w + IMPLANT_MARGIN)
    if lvt:
        canvas.box(LVTN, x - WELL_MARGIN, y - WELL_MARGIN, x + length + WELL_MARGIN, y + w + WELL_MARGIN)
    outline = (x - WELL_MARGIN, y - WELL_MARGIN, x + length + WELL_MARGIN, y + w + WELL_MARGIN)
    if polarity == "p" and well:
        canvas.box(NWELL, *outline)
    return {"columns": columns, "strips": strips, "gates": gates, "length": length, "outline": outline}


def tap(canvas, x0, y0, x1, y1, polarity, joined=False):
    """substrate (p) or well (n) tap strip with li and met1 over it; at least 0.41 across

    li and met1 stop 0.04 short of each end. A joined strip's li and met1 run 0.06
    past both ends of its length instead, so that they merge with the ring or strip
    that it meets, and its cuts keep 0.2 from those ends.
    """
    canvas.box(TAP, x0, y0, x1, y1)
    implant = PSDM if polarity == "p" else NSDM
    canvas.box(implant, x0 - IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x1 + IMPLANT_MARGIN, y1 + IMPLANT_MARGIN)
    reach_x = reach_y = -0.04
    margin_x = margin_y = 0.12
    if joined:
        if x1 - x0 > y1 - y0:
            reach_x, margin_x = 0.06, 0.2
        else:
            reach_y, margin_y = 0.06, 0.2
    metal = (x0 - reach_x, y0 - reach_y, x1 + reach_x, y1 + reach_y)
    canvas.box(LI, *metal)
    cuts(canvas, LICON, x0, y0, x1, y1, 0.17, 0.17, margin_x, margin_y)
    cuts(canvas, MCON, x0, y0, x1, y1, 0.17, 0.19, margin_x, margin_y)
    return canvas.box(MET1, *metal)


def resistor(canvas, x, y, w, l):
    """one res_high_po unit, body vertical, lower left corner of the poly at (x, y)

    The body (poly_res marker) is exactly w by l, so the extracted unit has the
    schematic's l. Returns the met1 boxes of the bottom and top heads.
    """
    head = 2.08
    canvas.box(POLY, x, y, x + w, y + l + 2 * head)
    canvas.box(POLY_RES, x, y + head, x + w, y + head + l)
    canvas.box(NPC, x - 0.095, y - 0.095, x + w + 0.095, y + l + 2 * head + 0.095)
    canvas.box(PSDM, x - 0.11, y - 0.11, x + w + 0.11, y + l + 2 * head + 0.11)
    canvas.box(RPM, x - 0.2, y - 0.2, x + w + 0.2, y + l + 2 * head + 0.2)
    slots = int((w - 0.69) / 0.71 + 1e-6) + 1
    start = snap(x + w / 2 - ((slots - 1) * 0.71 + 0.19) / 2)
    pads = []
    for y0, y1 in ((y + 0.08, y + head), (y + head + l, y + l + 2 * head - 0.08)):
        for i in range(slots):
            canvas.box(LICON, start + i * 0.71, y0, start + i * 0.71 + 0.19, y0 + 2.0)
        ly0, ly1 = (y, y + head + 0.08) if y0 < y + head else (y + head + l - 0.08, y + l + 2 * head)
        canvas.box(LI, x, ly0, x + w, ly1)
        cuts(canvas, MCON, x, ly0, x + w, ly1, 0.17, 0.19, 0.1)
        pads.append(canvas.box(MET1, x + 0.02, ly0 + 0.03, x + w - 0.02, ly1 - 0.03))
    return pads


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 of w by l; bottom plate met3 with a via3 strip on the right, top plate met4

    Returns the met4 boxes of the top plate and of the bottom plate's strap.
    """
    canvas.box(CAPM, x, y, x + w, y + l)
    canvas.box(MET3, x - 0.2, y - 0.2, x + w + 1.66, y + l + 0.2)
    cuts(canvas, VIA3, x, y, x + w, y + l, 0.2, 0.2, 0.195)
    top = canvas.box(MET4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    cuts(canvas, VIA3, x + w + 1.3, y + 0.06, x + w + 1.5, y + l - 0.06, 0.2, 0.2, 0.0, 0.08)
    bottom = canvas.box(MET4, x + w + 1.16, y + 0.06, x + w + 1.64, y + l - 0.06)
    return top, bottom


def pnp_cell(layout):
    """the kit's pnp_05v5_W3p40L3p40, read from the PDK at draw time"""
    source = db.Layout()
    source.read(PNP_GDS)
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    return cell
