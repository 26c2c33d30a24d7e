import klayout.db as db

from layout.kit import (LVTN, MET1, MET2, MET3, NPC, NSDM, NWELL, PSDM, Canvas, finger_length, fingers, tap,
                        via1, via2, via_point)

GAP = 0.3              # between diffusions of one row
BAND = 0.4             # met2 band height
BAR = 0.4              # met1 gate bar height
LANE = 0.5             # met3 lane width
PITCH = 1.0            # lane pitch

# row to row gaps (diffusion edge to diffusion edge)
ALIGNED_BARS = 1.2     # heads of one net from both rows, on the same fingers
PLAIN = 0.47           # no heads between the rows
TWO_BARS = 1.3         # heads of different nets from both rows
TAP_GAP = 0.45         # tap edge to the plain side of a row
HEAD_GAP = 0.875       # tap edge to the heads of a row
TAP_HEIGHT = 0.41
WELL_SPACE = 1.27
WELL_MARGIN = 0.18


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
        return finger_length(len(self.gates), self.l)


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
                if head == "top":
                    canvas.box(MET1, cx - 0.115, y + seg.w - 0.1, cx + 0.115, gate[3])
                else:
                    canvas.box(MET1, cx - 0.115, gate[1], cx + 0.115, y + 0.1)
                canvas.box(MET1, min(cx - 0.115, gate[0]), gate[1], max(cx + 0.115, gate[2]), gate[3])
                continue
            key = (net, head, y + seg.w if head == "top" else y, seg.pads)
            bars.setdefault(key, []).append((gate[0], gate[2]))
        sx += length + GAP

    for (net, head, edge, pads), spans in bars.items():
        bx0 = min(s[0] for s in spans)
        bx1 = max(s[1] for s in spans)
        if reach and net in reach:
            bx0, bx1 = min(bx0, reach[net] - 0.3), max(bx1, reach[net] + 0.3)
        if head == "top":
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


def chain(w, l, columns, gates, heads, cuts, tap_net, polarity):
    """fingers cut into diffusions at the given columns, with taps in the cuts"""
    segments = []
    start = 0
    for cut in list(cuts) + [len(gates)]:
        if segments:
            segments.append(TapColumn(tap_net, polarity))
        segments.append(Segment(w, l, columns[start:cut + 1], gates[start:cut], heads[start:cut]))
        start = cut
    return segments


def width_of(segments):
    return sum(s.length for s in segments) + GAP * (len(segments) - 1)


# placement
def pair_row(flip):
    """groups of two fingers on a common source, A and B swapped between the rows, one dummy at each end"""
    order = ("ABBA" * 8)[:30]
    if flip:
        order = order.translate(str.maketrans("AB", "BA"))
    columns = ["tail", "tail"]
    gates = ["<"]
    heads = ["top"]
    for side in order:
        drain, gate = ("d1", "inp") if side == "A" else ("d2", "inn")
        columns += [drain, "tail"]
        gates += [gate, gate]
        heads += ["top" if side == "A" else "bottom"] * 2
    columns.append("tail")
    gates.append(">")
    heads.append("top")
    return chain(25, 1.5, columns, gates, heads, (7, 23, 39, 55), "tail", "n")


def tail_group(units, head, dummies=(True, True)):
    """units of four fingers on vdd"""
    columns = ["vdd"]
    gates = []
    if dummies[0]:
        columns.append("vdd")
        gates.append("<")
    for drain in units:
        columns += [drain, "vdd", drain, "vdd"]
        gates += ["vtp"] * 4
    if dummies[1]:
        columns.append("vdd")
        gates.append(">")
    return Segment(10, 2, columns, gates, [head] * len(gates))


def mirror_half(order, head):
    columns = ["vdd"]
    for source in order:
        columns += [source, "vdd"]
    return Segment(10, 8, columns, ["p1"] * 2 * len(order), [head] * 2 * len(order))


def load_row(first, second):
    """ABBA groups of two fingers on vss, dummies at the ends"""
    columns = ["vss", "vss"]
    gates = ["<"]
    heads = ["top"]
    for (source, gate), up in ((first, True), (second, False), (second, False), (first, True)) * 2:
        columns += [source, "vss"]
        gates += [gate, gate]
        heads += ["top" if up else "bottom"] * 2
    columns.append("vss")
    gates.append(">")
    heads.append("top")
    return [Segment(9.375, 6, columns, gates, heads)]


def cascode(w, l, source, drain, gate, head):
    return Segment(w, l, [source, drain, source], [gate, gate], [head, head])


def dummy(w, l, net, head):
    return Segment(w, l, [net, net], ["<"], [head])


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

    # bleed sinks and bias sinks, a p strap after the third row
    bias = [("ibias", "ibias"), ("ibias", "ibias"), ("vtp", "ibias"), ("vcp", "ibias"), ("vbl", "vbl")]
    patterns = {5: ["PNNPP", "NPPNN"], 4: ["PNNP", "NPPN"]}
    stacks = [5, 5, 5, 5, 5, 5, 4, 4]
    bleed_left = xc - (finger_length(10, 10) + GAP + finger_length(1, 10)) / 2
    bleed_right = bleed_left + finger_length(10, 10) + GAP + finger_length(1, 10)
    slot_x = bleed_right - finger_length(1, 10) / 2
    y = 0
    for index, count in enumerate(stacks):
        head = "top" if index % 2 == 0 else "bottom"
        segments = [bleed_row(patterns[count][index % 2], head)]
        # the band next to the gate bar alternates between d1 and d2
        nets = ["vss", "d1", "d2"] if index % 2 == 0 else ["d1", "d2", "vss"]
        if index < len(bias):
            drain, gate = bias[index]
            segments.append(Segment(3, 10, ["vss", drain], [gate], [head]))
            # beside vss, so that the bias nets couple to neither drain
            nets = [drain] + nets if index % 2 == 0 else nets + [drain]
        shared = index in (0, 4, 6)
        # rows that share heads on the same fingers also share one bar
        row(board, bleed_left, y, segments, nets, up_bar=ALIGNED_BARS - 0.35 if shared else BAR)
        top = y + 3
        if index == 2:
            y = strap(board, "vss", "p", 0, top + HEAD_GAP, width) + HEAD_GAP
        elif shared:
            y = top + ALIGNED_BARS
        else:
            y = top + PLAIN
    implants(board, "n", bleed_left, 0, bleed_right, top)
    y = strap(board, "vss", "p", 0, top + TAP_GAP, width)

    # nmos loads, a strap between the rows so that d1 and d2 see the same neighbours
    y += HEAD_GAP
    loads_bottom = y
    place(load_row(("s3", "d1"), ("s4", "d2")), y, ["vss", "s3", "s4", "vss", "s3", "s4", "vss"])
    y = strap(board, "vss", "p", 0, y + 9.375 + HEAD_GAP, width) + HEAD_GAP
    x0, x1 = place(load_row(("s8", "d2"), ("s6", "d1")), y, ["vss", "s6", "s8", "vss", "s6", "s8", "vss"])
    y += 9.375
    implants(board, "n", x0, loads_bottom, x1, y)
    y = strap(board, "vss", "p", 0, y + HEAD_GAP, width) + TAP_GAP

    # nmos cascodes
    order = [("s3", "d1"), ("s4", "d2"), ("s6", "out"), ("s8", "p1")]
    order = (order + order[::-1]) * 2
    segments = [dummy(6.25, 2, "vss", "top")]
    segments += [cascode(6.25, 2, s, d, "ibias", "top") for s, d in order]
    segments.append(dummy(6.25, 2, "vss", "top"))
    # flush right, so that the ibias bar reaching the bias column stops short of the dummy's tie
    x1 = width - 0.5
    x0 = x1 - width_of(segments)
    row(board, x0, y, segments, ["vss", "s3", "s6", "out", "d1", "d2", "p1", "s8", "s4"], reach={"ibias": slot_x})
    implants(board, "n", x0, y, x1, y + 6.25)
    y += 6.25

    # lower vdd well: mirror and pmos cascodes, then tail units facing the pair
    well_bottom = y + 0.575 + 0.6
    y = well_bottom + WELL_MARGIN
    lower_bottom = y
    order = [("s9", "p1"), ("s10", "out"), ("s10", "out"), ("s9", "p1")] * 2
    segments = [mirror_half(("s9", "s10", "s10", "s9"), "bottom"), dummy(7.5, 1.5, "vdd", "bottom")]
    segments += [cascode(7.5, 1.5, s, d, "vcp", "bottom") for s, d in order]
    segments += [dummy(7.5, 1.5, "vdd", "bottom"), Segment(3, 10, ["vdd", "vcp"], [">"], ["bottom"], pads=False)]
    x0, x1 = place(segments, y, ["vdd", "vcp", "s9", "s10", "p1", "out"], pitch=0.7)
    left, right = x0, x1
    y = strap(board, "vdd", "n", 0, y + 10 + TAP_GAP, width) + TAP_GAP
    x0, x1 = place([tail_group(["tail"] * 12, "top")], y, ["vdd", "tail", "vdd", "tail"])
    left, right = min(left, x0), max(right, x1)
    y += 10
    implants(board, "p", left, lower_bottom, right, y)
    board.box(NWELL, -WELL_MARGIN, well_bottom, width + WELL_MARGIN, y + WELL_MARGIN)
    y += WELL_MARGIN

    # input pair in its own well on tail
    well_bottom = y + WELL_SPACE
    y = well_bottom + WELL_MARGIN
    pair_bottom = y
    for flip in (False, True):
        place(pair_row(flip), y, ["tail", "d1", "d2", "tail", "d1", "d2", "tail"])
        y += 25 + TWO_BARS
    y -= TWO_BARS
    implants(board, "p", 0, pair_bottom, width, y)
    y += WELL_MARGIN
    board.box(NWELL, -WELL_MARGIN, well_bottom, width + WELL_MARGIN, y)

    # upper vdd well: tail units facing the pair, then the other mirror half and the last tail units
    well_bottom = y + WELL_SPACE
    y = well_bottom + WELL_MARGIN
    upper_bottom = y
    units = ["tail"] * 5 + ["vtp", "vbl"] + ["tail"] * 5
    x0, x1 = place([tail_group(units, "bottom")], y, ["vdd", "tail", "vtp", "vbl"])
    left, right = x0, x1
    y = strap(board, "vdd", "n", 0, y + 10 + TAP_GAP, width) + TAP_GAP
    segments = [mirror_half(("s10", "s9", "s9", "s10"), "top"), tail_group(["tail"] * 5, "top", (False, True))]
    x0, x1 = place(segments, y, ["vdd", "tail", "s9", "s10"])
    left, right = min(left, x0), max(right, x1)
    y += 10
    implants(board, "p", left, upper_bottom, right, y)
    board.box(NWELL, -WELL_MARGIN, well_bottom, width + WELL_MARGIN, y + WELL_MARGIN)

    # lanes
    lanes = {
        "tail": [0], "d1": [-1], "d2": [1], "inp": [-2], "inn": [2], "vdd": [-3, 3],
        "vbl": [-4, 4], "p1": [-5], "out": [5], "s9": [-6], "s10": [6],
        "s3": [-6], "s4": [6], "s6": [-7], "s8": [7], "vss": [-8, 8], "vtp": [-12, 12], "vcp": [14],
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
