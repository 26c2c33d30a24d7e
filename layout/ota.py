import klayout.db as db

from layout.kit import (DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM,
                        Canvas, diff_contacts, snap, tap, via1, via2, via_point)

GAP = 0.3              # between diffusions of one row
BAND = 0.4             # met2 band height
BAR = 0.4              # met1 gate bar height
LANE = 0.5             # met3 lane width
PITCH = 1.0            # lane pitch

# row to row gaps (diffusion edge to diffusion edge)
FACING_BARS = 0.825    # heads of one net from both rows, on alternate fingers
ALIGNED_BARS = 1.2     # heads of one net from both rows, on the same fingers
PLAIN = 0.47           # no heads between the rows
ONE_BAR = 0.865        # heads of the lower row only
TWO_BARS = 1.3         # heads of different nets from both rows
TAP_GAP = 0.45         # tap edge to the plain side of a row
TAP_HEIGHT = 0.6
WELL_SPACE = 1.27
WELL_MARGIN = 0.18


def segment_length(nf, l):
    return 0.58 + nf * l + (nf - 1) * 0.28


class Board:
    def __init__(self, canvas):
        self.canvas = canvas
        self.bands = []    # (net, box) on met2
        self.pads = []     # (net, box) on met1
        self.lanes = []    # (net, x, y0, y1)
        self.taps = []     # (polarity, box)

    def box(self, *args):
        return self.canvas.box(*args)

    def lane(self, net, x):
        """a met3 lane at x with vias down to every band and pad of the net it crosses"""
        half = 0.2
        bands = [b for n, b in self.bands if n == net and b[0] <= x - half and b[2] >= x + half]
        pads = []
        spans = sorted((b[1], b[3]) for n, b in self.pads if n == net and b[0] <= x - half and b[2] >= x + half)
        # bars that two rows share are two overlapping pads, so one via serves both
        for py0, py1 in spans:
            if pads and py0 <= pads[-1][3]:
                pads[-1] = (x, pads[-1][1], x, max(py1, pads[-1][3]))
            else:
                pads.append((x, py0, x, py1))
        ys = [(b[1] + b[3]) / 2 for b in bands + pads]
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        for n, lx, ly0, ly1 in self.lanes:
            if n != net and abs(lx - x) < LANE + 0.3 and ly0 < y1 + 0.3 and ly1 > y0 - 0.3:
                raise ValueError(f"lane {net} at {x} crosses lane {n}")
        self.lanes.append((net, x, y0, y1))
        self.box(MET3, x - LANE / 2, y0, x + LANE / 2, y1)
        for b in bands:
            cy = (b[1] + b[3]) / 2
            via2(self.canvas, x - half, cy - half, x + half, cy + half)
        for b in pads:
            via_point(self.canvas, x, (b[1] + b[3]) / 2, 3)
        return y0, y1


def fingers(canvas, x, y, w, l, heads):
    """kit-style fingers on one diffusion, each head up or down"""
    nf = len(heads)
    length = segment_length(nf, l)
    canvas.box(DIFF, x, y, x + length, y + w)
    columns = [snap(x + 0.145)]
    gates = []
    gx = x + 0.29
    for finger, head in enumerate(heads):
        if head == "up":
            canvas.box(POLY, gx, y - 0.13, gx + l, y + w + 0.485)
            hy0, hy1 = y + w + 0.235, y + w + 0.405
        else:
            canvas.box(POLY, gx, y - 0.485, gx + l, y + w + 0.13)
            hy0, hy1 = y - 0.405, y - 0.235
        nc = max(1, int((l - 0.16 - 0.17) / 0.34 + 1e-6) + 1)
        start = snap(gx + l / 2 - ((nc - 1) * 0.34 + 0.17) / 2)
        for i in range(nc):
            canvas.box(LICON, start + i * 0.34, hy0, start + i * 0.34 + 0.17, hy1)
        canvas.box(NPC, gx - 0.14, hy0 - 0.1, gx + l + 0.14, hy1 + 0.1)
        canvas.box(LI, gx, hy0, gx + l, hy1)
        nm = max(1, int((l - 0.12 - 0.17) / 0.36 + 1e-6) + 1)
        start = snap(gx + l / 2 - ((nm - 1) * 0.36 + 0.17) / 2)
        for i in range(nm):
            canvas.box(MCON, start + i * 0.36, hy0, start + i * 0.36 + 0.17, hy1)
        gates.append(canvas.box(MET1, gx, hy0 - 0.03, gx + l, hy1 + 0.03))
        gx += l
        columns.append(snap(gx + 0.14 if finger < nf - 1 else gx + 0.145))
        gx += 0.28
    strips = [diff_contacts(canvas, cx, y, y + w) for cx in columns]
    return columns, strips, gates, length


class Segment:
    """one diffusion: column nets, and per finger the gate net and head side

    A gate net of "<" or ">" ties the finger's gate to the outer column on that side.
    """

    def __init__(self, w, l, columns, gates, heads, pads=True):
        assert len(columns) == len(gates) + 1 == len(heads) + 1
        self.w, self.l = w, l
        self.columns, self.gates, self.heads = columns, gates, heads
        self.pads = pads

    @property
    def length(self):
        return segment_length(len(self.gates), self.l)


class TapColumn:
    """a well or substrate tap standing in a row between two diffusions"""

    w = None
    length = 0.41

    def __init__(self, net, polarity, height=None):
        self.net, self.polarity, self.height = net, polarity, height


def row(board, x, y, segments, bands, reach=None, pitch=None, up_bar=BAR):
    """segments side by side from x, met2 bands over the row, gate bars above and below

    bands lists the nets bottom up, each a met2 band over the whole row; the columns
    drop via1 to the bands of their net. reach stretches a net's bar to an x.
    """
    canvas = board.canvas
    height = max(s.w for s in segments if s.w)
    x1 = x + sum(s.length for s in segments) + GAP * (len(segments) - 1)
    if pitch is None:
        pitch = (height - 0.6 - BAND) / max(1, len(bands) - 1)
    band_y = [y + 0.3 + i * pitch for i in range(len(bands))]
    for net, by in zip(bands, band_y):
        board.bands.append((net, board.box(MET2, x, by, x1, by + BAND)))

    bars = {}
    sx = x
    for seg in segments:
        if isinstance(seg, TapColumn):
            top = y + (seg.height or height)
            tap(canvas, sx, y, sx + seg.length, top, seg.polarity)
            board.taps.append((seg.polarity, (sx, y, sx + seg.length, top)))
            cx = sx + seg.length / 2
            for bnet, by in zip(bands, band_y):
                if bnet == seg.net and by + BAND <= top - 0.1:
                    via1(canvas, cx - 0.16, by, cx + 0.16, by + BAND)
            sx += seg.length + GAP
            continue
        columns, strips, gates, length = fingers(canvas, sx, y, seg.w, seg.l, seg.heads)
        for cx, net in zip(columns, seg.columns):
            for bnet, by in zip(bands, band_y):
                if bnet == net:
                    assert by + BAND <= y + seg.w - 0.3 + 1e-6, (net, by)
                    via1(canvas, cx - 0.16, by, cx + 0.16, by + BAND)
        for i, (net, head) in enumerate(zip(seg.gates, seg.heads)):
            gate = gates[i]
            if net in ("<", ">"):
                cx = columns[0] if net == "<" else columns[-1]
                if head == "up":
                    canvas.box(MET1, cx - 0.115, y + seg.w - 0.1, cx + 0.115, gate[3])
                else:
                    canvas.box(MET1, cx - 0.115, gate[1], cx + 0.115, y + 0.1)
                canvas.box(MET1, min(cx - 0.115, gate[0]), gate[1], max(cx + 0.115, gate[2]), gate[3])
                continue
            key = (net, head, y + seg.w if head == "up" else y, seg.pads)
            bars.setdefault(key, []).append((gate[0], gate[2]))
        sx += length + GAP

    for (net, head, edge, pads), spans in bars.items():
        bx0 = min(s[0] for s in spans)
        bx1 = max(s[1] for s in spans)
        if reach and net in reach:
            bx0, bx1 = min(bx0, reach[net] - 0.3), max(bx1, reach[net] + 0.3)
        if head == "up":
            by0, by1 = edge + 0.175, edge + 0.175 + up_bar
            ny0, ny1 = edge + 0.135, max(edge + 0.505, by1 - 0.1)
        else:
            by0, by1 = edge - 0.175 - BAR, edge - 0.175
            ny0, ny1 = edge - 0.505, edge - 0.135
        bar = board.box(MET1, bx0, by0, bx1, by1)
        head_x0 = min(s[0] for s in spans)
        head_x1 = max(s[1] for s in spans)
        board.box(NPC, head_x0 - 0.14, ny0, head_x1 + 0.14, ny1)
        if pads:
            board.pads.append((net, bar))
    return x1



def region(x0, y0, x1, y1, grow=0.0):
    return db.Region(db.DBox(x0 - grow, y0 - grow, x1 + grow, y1 + grow).to_itype(0.001))


def implants(board, polarity, x0, y0, x1, y1):
    """implant and lvtn over a group of rows, given by its diffusion extent, with the taps cut out"""
    layout = board.canvas.layout
    cell = board.canvas.cell
    implant = region(x0, y0, x1, y1, 0.125)
    lvtn = region(x0, y0, x1, y1, 0.18)
    for tap_polarity, box in board.taps:
        if tap_polarity != polarity:
            implant -= region(*box, 0.125)
        lvtn -= region(*box, 0.1)
    # an opening drops the slivers left beside the taps
    cell.shapes(layout.layer(*(NSDM if polarity == "n" else PSDM))).insert(implant.sized(-190).sized(190))
    cell.shapes(layout.layer(*LVTN)).insert(lvtn.sized(-190).sized(190))


def strap(board, net, polarity, x0, y0, x1):
    board.pads.append((net, tap(board.canvas, x0, y0, x1, y0 + TAP_HEIGHT, polarity)))
    board.taps.append((polarity, (x0, y0, x1, y0 + TAP_HEIGHT)))
    return y0 + TAP_HEIGHT


def chain(w, l, columns, gates, heads, cuts, tap_net, polarity, ends=True):
    """fingers cut into diffusions at the given columns, with taps in the cuts"""
    segments = []
    start = 0
    for cut in list(cuts) + [len(gates)]:
        if segments or ends:
            segments.append(TapColumn(tap_net, polarity))
        segments.append(Segment(w, l, columns[start:cut + 1], gates[start:cut], heads[start:cut]))
        start = cut
    if ends:
        segments.append(TapColumn(tap_net, polarity))
    return segments


def width_of(segments):
    return sum(s.length for s in segments) + GAP * (len(segments) - 1)


# placement
def pair_row(flip):
    """ABBA groups of two fingers on a common source, one dummy at each end"""
    order = "ABBA" * 5
    if flip:
        order = order.translate(str.maketrans("AB", "BA"))
    columns = ["tail", "tail"]
    gates = ["<"]
    heads = ["up"]
    for side in order:
        drain, gate = ("d1", "inp") if side == "A" else ("d2", "inn")
        # inp heads face the bar that the row shares with its neighbour
        up = (side == "A") != flip
        columns += [drain, "tail"]
        gates += [gate, gate]
        heads += ["up" if up else "down"] * 2
    columns.append("tail")
    gates.append(">")
    heads.append("up")
    return chain(25, 1.5, columns, gates, heads, (7, 21, 35), "tail", "n", ends=False)


def tail_row(units, head, cuts):
    """groups of two fingers on vdd, one dummy at each end"""
    columns = ["vdd", "vdd"]
    gates = ["<"]
    for drain in units:
        columns += [drain, "vdd"]
        gates += ["vtp", "vtp"]
    columns.append("vdd")
    gates.append(">")
    return chain(20, 2, columns, gates, [head] * len(gates), cuts, "vdd", "n")


def load_row(first, second):
    """ABBA groups of two fingers on vss, dummies at the ends"""
    columns = ["vss", "vss"]
    gates = ["<"]
    heads = ["up"]
    for (source, gate), up in ((first, True), (second, False), (second, False), (first, True)):
        columns += [source, "vss"]
        gates += [gate, gate]
        heads += ["up" if up else "down"] * 2
    columns.append("vss")
    gates.append(">")
    heads.append("up")
    return chain(18.75, 6, columns, gates, heads, (3, 7), "vss", "p")


def cascode(w, l, source, drain, gate, head):
    return Segment(w, l, [source, drain, source], [gate, gate], [head, head])


def bleed_row(sides, head):
    """stacks of two fingers; the first stack's drain is the outer column, the rest pair on a drain"""
    columns = []
    for i, side in enumerate(sides):
        drain = "d1" if side == "P" else "d2"
        ends = (drain, "vss") if i % 2 == 0 else ("vss", drain)
        if not columns:
            columns.append(ends[0])
        columns += [None, ends[1]]
    gates = ["vbl"] * (2 * len(sides))
    return Segment(3, 10, columns, gates, [head] * len(gates))


def draw(layout):
    canvas = Canvas(layout, "ota")
    board = Board(canvas)
    width = width_of(pair_row(False))
    xc = width / 2

    def place(segments, y, bands, **options):
        x0 = xc - width_of(segments) / 2
        row(board, x0, y, segments, bands, **options)
        return x0, x0 + width_of(segments)

    # bleed sinks and bias sinks
    y = strap(board, "vss", "p", 0, 0, width) + TAP_GAP
    bias = [("ibias", "ibias"), ("ibias", "ibias"), ("vtp", "ibias"), ("vcp", "ibias"), ("vbl", "vbl")]
    patterns = ["PNN", "NPP"]
    bleed_bottom = y
    bleed_left = xc - (segment_length(6, 10) + GAP + segment_length(1, 10)) / 2
    bleed_right = bleed_left + segment_length(6, 10) + GAP + segment_length(1, 10)
    for index in range(13):
        sides = patterns[index % 2] if index < 12 else "PN"
        head = "up" if index % 2 == 0 else "down"
        segments = [bleed_row(sides, head)]
        # the band next to the gate bar alternates between d1 and d2
        nets = ["vss", "d1", "d2"] if index % 2 == 0 else ["d1", "d2", "vss"]
        if index < len(bias):
            drain, gate = bias[index]
            segments.append(Segment(3, 10, ["vss", drain], [gate], [head]))
            nets.append(drain)
        # rows that share heads on the same fingers also share one bar
        row(board, bleed_left, y, segments, nets, up_bar=ALIGNED_BARS - 0.35 if index < 12 else BAR)
        top = y + 3
        if index == 5:
            y = strap(board, "vss", "p", 0, top + TAP_GAP, width) + TAP_GAP
        else:
            y = top + (ALIGNED_BARS if index % 2 == 0 else PLAIN)
    slot_x = bleed_right - segment_length(1, 10) / 2
    implants(board, "n", bleed_left, bleed_bottom, bleed_right, top)
    y = strap(board, "vss", "p", 0, top + 0.575 + 0.3, width)

    # nmos cascodes
    y += TAP_GAP
    order = [("s3", "d1"), ("s4", "d2"), ("s6", "out"), ("s8", "p1")]
    segments = [cascode(12.5, 2, s, d, "ibias", "up") for s, d in order + order[::-1]]
    x0, x1 = place(segments, y, ["d1", "d2", "out", "p1", "s3", "s4", "s6", "s8"], reach={"ibias": slot_x})
    implants(board, "n", x0, y, x1, y + 12.5)
    y += 12.5 + TWO_BARS

    # nmos loads and mirrors
    loads_bottom = y
    x0, x1 = place(load_row(("s3", "d1"), ("s4", "d2")), y, ["vss", "s3", "s4", "vss", "s3", "s4", "vss"])
    y += 18.75 + FACING_BARS
    place(load_row(("s8", "d2"), ("s6", "d1")), y, ["vss", "s6", "s8", "vss", "s6", "s8", "vss"])
    y += 18.75
    implants(board, "n", x0, loads_bottom, x1, y)

    # lower tail row in its own vdd well
    well_bottom = y + 0.575 + 0.6
    y = well_bottom + WELL_MARGIN
    x0, x1 = place(tail_row(["tail"] * 14, "up", (11, 19)), y, ["vdd", "tail", "vdd", "tail"])
    implants(board, "p", x0, y, x1, y + 20)
    y += 20 + WELL_MARGIN
    board.box(NWELL, x0 - WELL_MARGIN, well_bottom, x1 + WELL_MARGIN, y)

    # input pair in its own well on tail
    well_bottom = y + WELL_SPACE
    y = well_bottom + WELL_MARGIN
    pair_bottom = y
    for flip in (False, True, False):
        place(pair_row(flip), y, ["tail", "d1", "d2", "tail", "d1", "d2", "tail"])
        y += 25 + FACING_BARS
    y -= FACING_BARS
    implants(board, "p", 0, pair_bottom, width, y)
    y += WELL_MARGIN
    board.box(NWELL, -WELL_MARGIN, well_bottom, width + WELL_MARGIN, y)

    # upper tail row, pmos cascodes and mirror in one vdd well
    well_bottom = y + WELL_SPACE
    y = well_bottom + WELL_MARGIN
    upper_bottom = y
    units = ["tail"] * 7 + ["vtp", "vbl"] + ["tail"] * 6
    x0, x1 = place(tail_row(units, "down", (11, 21)), y, ["vdd", "tail", "vtp", "vbl", "vdd", "tail"])
    left, right = x0, x1
    y += 20 + PLAIN

    order = [("s9", "p1"), ("s10", "out"), ("s10", "out"), ("s9", "p1")]
    segments = [TapColumn("vdd", "n")]
    segments += [cascode(15, 1.5, s, d, "vcp", "up") for s, d in order]
    segments += [TapColumn("vdd", "n"), Segment(3, 10, ["vdd", "vcp"], [">"], ["up"], pads=False)]
    segments.append(TapColumn("vdd", "n"))
    place(segments, y, ["vdd", "vcp", "s9", "s10", "p1", "out"], pitch=0.7)
    y += 15 + ONE_BAR

    columns = ["vdd"]
    for source in ("s9", "s10", "s10", "s9"):
        columns += [source, "vdd"]
    mirror = chain(20, 8, columns, ["p1"] * 8, ["up"] * 8, (2, 4, 6), "vdd", "n")
    place(mirror, y, ["vdd", "s9", "s10", "vdd", "s9", "s10", "vdd"])
    y += 20
    implants(board, "p", left, upper_bottom, right, y)
    board.box(NWELL, left - WELL_MARGIN, well_bottom, right + WELL_MARGIN, y + WELL_MARGIN)

    # lanes
    lanes = {
        "tail": [0], "d1": [-1], "d2": [1], "inp": [-2], "inn": [2], "vdd": [-3], "vtp": [3],
        "vcp": [-4], "vbl": [4], "p1": [-5], "out": [5], "s9": [-6], "s10": [6],
        "s3": [-6], "s4": [6], "s6": [-7], "s8": [7], "vss": [-8, 8],
    }
    spans = {}
    for net, offsets in lanes.items():
        for offset in offsets:
            spans[net] = board.lane(net, xc + offset * PITCH)
    spans["ibias"] = board.lane("ibias", slot_x)

    # ports
    for net in ("vdd", "vss", "inp", "inn", "out"):
        y0, y1 = spans[net]
        canvas.label(MET3, net, xc + lanes[net][0] * PITCH, (y0 + y1) / 2)
    y0, y1 = spans["ibias"]
    canvas.label(MET3, "ibias", slot_x, (y0 + y1) / 2)
    return canvas.cell
