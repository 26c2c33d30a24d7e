from layout import kit
from layout.kit import (LI, MCON, MET1, MET2, MET3, MET4, NWELL, PSDM, RPM, TAP, Canvas, mim, mos, pnp_cell, resistor,
                        tap, via1, via2, via_point, via_stack)

TAP_WIDTH = 0.5
LINE = 0.6

# resistor arrays, spaced 0.48 side by side and 0.52 end to end as in the pdk's own arrays
R_WIDTH, R_LENGTH = 5.73, 8.2
R_PITCH_X, R_PITCH_Y = 6.21, 12.88
R_SLOTS, R_ROWS = 22, 5
RD_WIDTH, RD_LENGTH = 1.41, 7.6
RD_PITCH = 1.89
HEAD = 2.08

# vg ties between the mirror's and the capacitors' gate bars
LINKS = (40.0, 60.0, 90.0)

# pnp array, columns and rows of units
PNP_COLUMNS, PNP_ROWS = 7, 5
Q1, Q3 = (2, 2), (5, 2)

# route widths: e2 wide, because r1 is a ninth of r2 and so nine times as sensitive to series metal
E2_WIDTH, E3_WIDTH, SENSE = 6.0, 1.0, 0.6


def ring(canvas, x0, y0, x1, y1, polarity):
    """tap ring of TAP_WIDTH inside the given outline; returns the met1 boxes (bottom, top, left, right)"""
    t = TAP_WIDTH
    return [tap(canvas, x0, y0, x1, y0 + t, polarity), tap(canvas, x0, y1 - t, x1, y1, polarity),
            tap(canvas, x0, y0 + t, x0 + t, y1 - t, polarity, joined=True),
            tap(canvas, x1 - t, y0 + t, x1, y1 - t, polarity, joined=True)]


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def jumper(canvas, a, b, half=0.5):
    """met1 between two head pads of neighbouring units, at their common height"""
    y = (max(a[1], b[1]) + min(a[3], b[3])) / 2
    canvas.box(MET1, min(a[2], b[2]) - 0.1, y - half, max(a[0], b[0]) + 0.1, y + half)


def inset(pad):
    """a head pad less 0.1 at each end, so that metal above it stays off the body"""
    return pad[0], pad[1] + 0.1, pad[2], pad[3] - 0.1


def bridge(canvas, a, b):
    """met2 between two head pads of one row, over a via1 array on each"""
    a, b = inset(a), inset(b)
    low, high = max(a[1], b[1]), min(a[3], b[3])
    if high - low < 1.0:
        raise ValueError("bridge between pads of different rows")
    for pad in (a, b):
        via1(canvas, *pad)
    canvas.box(MET2, min(a[2], b[2]), low, max(a[0], b[0]), high)


def chain(canvas, units, first_side="top"):
    """wire units in series in the given order; returns the entry and exit pads

    Each unit is (pads, slot, row). Neighbours in one row share a met1 jumper,
    units further apart a met2 bridge, units of neighbouring rows a met1 riser.
    """
    side = 1 if first_side == "top" else 0
    entry = units[0][0][side]
    for (pads, slot, row), (next_pads, next_slot, next_row) in zip(units, units[1:]):
        side = 1 - side
        exit_pad = pads[side]
        if next_row != row:
            enter_side = 1 - side if next_slot == slot and abs(next_row - row) == 1 and _stacked(pads, next_pads, side) else side
            target = next_pads[enter_side]
            if enter_side != side:
                canvas.box(MET1, exit_pad[0], min(exit_pad[1], target[1]), exit_pad[2], max(exit_pad[3], target[3]))
            else:
                bridge(canvas, exit_pad, target)
            side = enter_side
        elif abs(next_slot - slot) == 1:
            jumper(canvas, exit_pad, next_pads[side])
        else:
            bridge(canvas, exit_pad, next_pads[side])
    side = 1 - side
    return entry, units[-1][0][side]


def _stacked(pads, next_pads, side):
    """true when the exit pad faces the next unit's opposite head across a row gap"""
    exit_pad, facing = pads[side], next_pads[1 - side]
    return abs(exit_pad[1] - facing[1]) < 6 and abs(exit_pad[0] - facing[0]) < 0.01


def stack(canvas, pad, top=3):
    """via arrays over a whole head pad; returns the pad's centre"""
    via_stack(canvas, *inset(pad), top)
    return centre(pad)


def kelvin(canvas, pad, force_top=2, sense_width=1.0):
    """force and sense stacks side by side on one head pad, sense on the left up to met4

    Returns the force stack's box (met1 up to force_top) and the sense stack's box (met1 to met4).
    The two meet only in the pad's own met1, so the sense wire carries no current.
    """
    x0, y0, x1, y1 = inset(pad)
    sense = (x0 + 0.03, y0, x0 + 0.03 + sense_width, y1)
    force = (sense[2] + 0.4, y0, x1 - 0.03, y1)
    via_stack(canvas, *sense, 4)
    via_stack(canvas, *force, force_top)
    return force, sense


def implants(canvas, x0, y0, x1, y1):
    """one rpm and one psdm over an array's poly outline

    Each unit's own rpm and psdm would lie closer to its neighbour's than rpm.2
    and psdm.1 allow, so the array gets one of each.
    """
    canvas.box(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    canvas.box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)


def resistor_array(canvas, x, y):
    """r1 and r2: five rows of 5p73 units; returns port pads"""
    grid = {}
    for row in range(R_ROWS):
        for slot in range(R_SLOTS):
            grid[slot, row] = resistor(canvas, x + slot * R_PITCH_X, y + (R_ROWS - 1 - row) * R_PITCH_Y, R_WIDTH, R_LENGTH)
    implants(canvas, x, y, x + (R_SLOTS - 1) * R_PITCH_X + R_WIDTH, y + (R_ROWS - 1) * R_PITCH_Y + R_LENGTH + 2 * HEAD)

    # r2 runs down and up the columns beside r1, so that its units join by risers as r1's do and
    # both ends sit on the top row; its last two columns stop a unit short
    columns = list(range(1, 10)) + list(range(12, 21))
    r2 = []
    for index, slot in enumerate(columns):
        rows = list(range(R_ROWS - 1 if slot in (19, 20) else R_ROWS))
        if index % 2:
            rows.reverse()
        r2 += [(grid[slot, row], slot, row) for row in rows]
    vref_pad, e3_pad = chain(canvas, r2)

    # r1 runs down slot 10 and back up slot 11
    r1 = [(grid[10, row], 10, row) for row in range(R_ROWS)]
    r1 += [(grid[11, row], 11, row) for row in reversed(range(R_ROWS))]
    vb_pad, e2_pad = chain(canvas, r1)

    # end dummies to the substrate ring
    for row in range(R_ROWS):
        for pad in grid[0, row]:
            canvas.box(MET1, x - 1.2, pad[1] + 0.3, pad[0] + 0.5, pad[3] - 0.3)
        for pad in grid[R_SLOTS - 1, row]:
            canvas.box(MET1, pad[2] - 0.5, pad[1] + 0.3, x + (R_SLOTS - 1) * R_PITCH_X + R_WIDTH + 1.2, pad[3] - 0.3)
    for slot in (19, 20):
        for side in range(2):
            jumper(canvas, grid[slot, R_ROWS - 1][side], grid[slot + 1, R_ROWS - 1][side])
    return {"vref": vref_pad, "e3": e3_pad, "vb": vb_pad, "e2": e2_pad}


def drain_array(canvas, x, y, tie_low, tie_high):
    """rd1 (a) and rd2 (b) interleaved as a bb aa ... b, with a dummy at each end"""
    order = "a" + "bbaa" * 11 + "b"
    slots = [resistor(canvas, x + index * RD_PITCH, y, RD_WIDTH, RD_LENGTH) for index in range(len(order) + 2)]
    implants(canvas, x, y, x + (len(order) + 1) * RD_PITCH + RD_WIDTH, y + RD_LENGTH + 2 * HEAD)
    pads = {}
    for name in "ab":
        units = [(slots[index + 1], index + 1, 0) for index, letter in enumerate(order) if letter == name]
        pads[name] = chain(canvas, units)
    for index in (0, len(order) + 1):
        bottom, top = slots[index]
        canvas.box(MET1, bottom[0] + 0.3, tie_low, bottom[2] - 0.3, bottom[3])
        canvas.box(MET1, top[0] + 0.3, top[1], top[2] - 0.3, tie_high)
    return {"d1": pads["a"][0], "va": pads["a"][1], "d2": pads["b"][0], "vb": pads["b"][1]}


def mirror(canvas, x, y):
    """m1 to m3 in two rows of d aabbccccbbaa d, w 20 fingers, sources shared between pairs

    Half-width fingers in two rows with an n tap strip between them keep every
    p diffusion within 15 um of a well tap (LU.3). The drain buses run on met2
    over each row's own fingers.
    """
    upper_y = y + 21.7
    rows = [mos(canvas, x, y, "p", 20, 10, 14, well=False, heads="bottom"),
            mos(canvas, x, upper_y, "p", 20, 10, 14, well=False, heads="top")]
    length = rows[0]["length"]
    well = (x - 1.3, y - 1.58, x + length + 1.26, upper_y + 21.98)
    canvas.box(NWELL, *well)
    bottom, top, _, _ = ring(canvas, well[0] + 0.18, well[1] + 0.18, well[2] - 0.18, well[3] - 0.18, "n")
    middle = tap(canvas, well[0] + 0.68, y + 20.6, well[2] - 0.68, y + 21.1, "n", joined=True)

    # drain buses over the fingers
    buses = [{"vref": y + 16.95, "d2": y + 17.95, "d1": y + 18.95},
             {"d1": upper_y + 1.05, "d2": upper_y + 2.05, "vref": upper_y + 3.05}]
    drains = {2: "d1", 12: "d1", 4: "d2", 10: "d2", 6: "vref", 8: "vref"}
    spans = {name: [] for name in buses[0]}
    for row, device, levels in zip(range(2), rows, buses):
        for index, (column, metal) in enumerate(zip(device["columns"], device["strips"])):
            net = drains.get(index)
            if net is None:
                low, high = (metal[3] - 0.1, middle[1] + 0.1) if row == 0 else (middle[3] - 0.1, metal[1] + 0.1)
                canvas.box(MET1, column - 0.115, low, column + 0.115, high)
                continue
            level = levels[net]
            via1(canvas, column - 0.2, level - 0.25, column + 0.2, level + 0.25)
            if row == 0:
                spans[net].append(column)

    # gate bars, dummy gates to the ring
    lower_gates, upper_gates = rows[0]["gates"], rows[1]["gates"]
    lower_bar = canvas.box(MET1, lower_gates[1][0], lower_gates[1][3] - 0.545, lower_gates[-2][2], lower_gates[1][3])
    upper_bar = canvas.box(MET1, upper_gates[1][0], upper_gates[1][1], upper_gates[-2][2], upper_gates[1][1] + 0.545)
    for gate in (lower_gates[0], lower_gates[-1]):
        canvas.box(MET1, gate[0], bottom[3] - 0.2, gate[2], gate[3])
    for gate in (upper_gates[0], upper_gates[-1]):
        canvas.box(MET1, gate[0], gate[1], gate[2], top[1] + 0.2)

    # bars tied on met3 across the buses, then met2, to stay clear of the mims above
    turn = upper_y + 5.8
    for link_x in LINKS:
        via_point(canvas, link_x, (lower_bar[1] + lower_bar[3]) / 2, 3)
        canvas.box(MET3, link_x - LINE / 2, lower_bar[1], link_x + LINE / 2, turn + 0.2)
        via2(canvas, link_x - 0.2, turn - 0.2, link_x + 0.2, turn + 0.2)
        via1(canvas, link_x - 0.2, upper_bar[1] + 0.07, link_x + 0.2, upper_bar[3] - 0.07)
        canvas.box(MET2, link_x - 0.2, turn - 0.2, link_x + 0.2, upper_bar[3] - 0.07)
    return {"buses": buses, "spans": spans, "bar": upper_bar, "ring": bottom, "top": top}


def gate_caps(canvas, x, y, reach):
    """cc's lvt gate capacitors as twenty w 27.5 fingers in two rows, every column on vdd

    The lower row sits on the mirror's well, whose ring is its lower tap.
    """
    upper_y = y + 29.2
    rows = [mos(canvas, x, y, "p", 27.5, 10, 10, lvt=True, well=False, heads="bottom"),
            mos(canvas, x, upper_y, "p", 27.5, 10, 10, lvt=True, well=False, heads="top")]
    length = rows[0]["length"]
    canvas.box(NWELL, x - 0.4, y - 0.67, x + length + 0.4, upper_y + 29.18)
    middle = tap(canvas, x, y + 28.1, x + length, y + 28.6, "n", joined=True)
    tap(canvas, x, upper_y + 28.5, x + length, upper_y + 29.0, "n", joined=True)
    for row, device in enumerate(rows):
        for column, metal in zip(device["columns"], device["strips"]):
            low, high = (metal[3] - 0.1, middle[1] + 0.1) if row == 0 else (middle[3] - 0.1, metal[1] + 0.1)
            canvas.box(MET1, column - 0.115, low, column + 0.115, high)
    lower_gates, upper_gates = rows[0]["gates"], rows[1]["gates"]
    lower_bar = canvas.box(MET1, reach, lower_gates[0][3] - 0.545, lower_gates[-1][2], lower_gates[0][3])
    upper_bar = canvas.box(MET1, reach, upper_gates[0][1], upper_gates[-1][2], upper_gates[0][1] + 0.545)
    return {"bar": lower_bar, "upper_bar": upper_bar, "middle": middle,
            "columns": rows[0]["columns"], "bottom": y, "right": x + length + 0.4}


def pnp_array(canvas, cell, x, y):
    """7 x 5 units: q2 around q1, q3 in a ring of dummies of its own beside them, dummies around all

    Wires inside the array run along the cell edges, over the collector taps, so that no
    wire crosses another unit's emitter or base.
    """
    size = kit.PNP_SIZE
    q2 = [(c, r) for c in (1, 2, 3) for r in (1, 2, 3) if (c, r) != Q1]
    for c in range(PNP_COLUMNS):
        for r in range(PNP_ROWS):
            ox, oy = x + c * size, y + r * size
            canvas.place(cell, ox, oy)
            dummy = (c, r) not in q2 and (c, r) not in (Q1, Q3)
            # base to collector, and to the emitter on a dummy
            canvas.box(LI, ox + 3.0, oy + 0.4, ox + 3.7, oy + (1.8 if dummy else 1.1))
            if c < PNP_COLUMNS - 1:
                canvas.box(LI, ox + size - 0.35, oy + 3.0, ox + size + 0.35, oy + 3.7)
            if r < PNP_ROWS - 1:
                canvas.box(LI, ox + 3.0, oy + size - 0.35, ox + 3.7, oy + size + 0.35)

    # collector taps of neighbours sit 0.26 apart, so merge them
    width, height = PNP_COLUMNS * size, PNP_ROWS * size
    for c in range(1, PNP_COLUMNS):
        canvas.box(TAP, x + c * size - 0.2, y + 0.13, x + c * size + 0.2, y + height - 0.13)
    for r in range(1, PNP_ROWS):
        canvas.box(TAP, x + 0.13, y + r * size - 0.2, x + width - 0.13, y + r * size + 0.2)

    # substrate ring, joined to the outer collectors
    outline = (x - 1.0, y - 1.0, x + width + 1.0, y + height + 1.0)
    ring(canvas, *outline, "p")
    for edge in ((x - 1.2, y - 1.2, x + width + 1.2, y + 0.1), (x - 1.2, y + height - 0.1, x + width + 1.2, y + height + 1.2),
                 (x - 1.2, y - 1.2, x + 0.1, y + height + 1.2), (x + width - 0.1, y - 1.2, x + width + 1.2, y + height + 1.2)):
        canvas.box(PSDM, *edge)
    for c in range(PNP_COLUMNS):
        canvas.box(LI, x + c * size + 3.0, y - 0.7, x + c * size + 3.7, y + 0.4)
        canvas.box(LI, x + c * size + 3.0, y + height - 0.4, x + c * size + 3.7, y + height + 0.7)
    for r in range(PNP_ROWS):
        canvas.box(LI, x - 0.7, y + r * size + 3.0, x + 0.4, y + r * size + 3.7)
        canvas.box(LI, x + width - 0.4, y + r * size + 3.0, x + width + 0.7, y + r * size + 3.7)

    # collector mesh: li over every cell edge, joining both collectors, with mcons up to a met1 grid
    # that meets the ring; li alone would put some 50 ohm between q1's collector and the ring
    columns = [x + c * size for c in range(PNP_COLUMNS + 1)]
    rows = [y + r * size for r in range(PNP_ROWS + 1)]
    for c, line in enumerate(columns):
        low, high = (line - 1.0, line + 0.625) if c == 0 else (line - 0.625, line + 1.0) if c == PNP_COLUMNS \
            else (line - 0.625, line + 0.625)
        canvas.box(LI, low, y - 1.0, high, y + height + 1.0)
        canvas.box(MET1, low if c == 0 else line - 0.4, y - 1.0, high if c == PNP_COLUMNS else line + 0.4,
                   y + height + 1.0)
        for j in range(int((height - 0.6) / 0.36)):
            cy = y + 0.3 + j * 0.36
            if min(abs(cy - row) for row in rows) > 0.4:
                canvas.box(MCON, line - 0.085, cy, line + 0.085, cy + 0.17)
    for r, line in enumerate(rows):
        low, high = (line - 1.0, line + 0.625) if r == 0 else (line - 0.625, line + 1.0) if r == PNP_ROWS \
            else (line - 0.625, line + 0.625)
        canvas.box(LI, x - 1.0, low, x + width + 1.0, high)
        canvas.box(MET1, x - 1.0, low if r == 0 else line - 0.4, x + width + 1.0, high if r == PNP_ROWS else line + 0.4)
        for i in range(int((width - 0.6) / 0.36)):
            cx = x + 0.3 + i * 0.36
            if min(abs(cx + 0.085 - column) for column in columns) > 0.5:
                canvas.box(MCON, cx, line - 0.085, cx + 0.17, line + 0.085)

    def emitter(c, r):
        return x + c * size + 2.4, y + r * size + 2.4, x + c * size + 4.3, y + r * size + 4.3

    # e2 ring on met2 and met3, led out along the lower row to the right
    for c, r in q2:
        via_stack(canvas, *emitter(c, r), 3)
    for metal in (MET2, MET3):
        for r in (1, 3):
            canvas.box(metal, emitter(1, r)[0], emitter(1, r)[1], emitter(3, r)[2], emitter(3, r)[3])
        for c in (1, 3):
            canvas.box(metal, emitter(c, 1)[0], emitter(c, 1)[1], emitter(c, 3)[2], emitter(c, 3)[3])
    lead = emitter(3, 1)

    # q1: force below, sense above, apart from met2 up, both on the emitter's own met1
    c, r = Q1
    left, bottom = x + c * size + 1.9, y + r * size + 1.9
    force = (left, bottom, left + 2.9, bottom + 1.45)
    sense = (left, bottom + 1.85, left + 2.9, bottom + 2.9)
    via_stack(canvas, *force, 4)
    via_stack(canvas, *sense, 4)
    middle = x + c * size + size / 2
    edge_low, edge_high = y + r * size, y + (r + 1) * size
    canvas.box(MET4, middle - 0.5, edge_low - 0.5, middle + 0.5, force[3])
    canvas.box(MET4, middle - 0.3, sense[1], middle + 0.3, edge_high + 0.3)
    force_x, sense_x = x + (PNP_COLUMNS - 1) * size, x + width
    canvas.box(MET4, middle - 0.5, edge_low - 0.5, force_x + 0.5, edge_low + 0.5)
    canvas.box(MET4, middle - 0.3, edge_high - 0.3, sense_x + 0.3, edge_high + 0.3)

    # q3 straight up to met3
    q3 = emitter(*Q3)
    via_stack(canvas, *q3, 3)
    return {"e2": lead, "e3": q3, "va_force": (force_x, edge_low), "va_sense": (sense_x, edge_high), "ring": outline}


def compensation_mims(canvas, x, top, reach):
    """seven 30 x 30 units, four below and three above, top plates tied by a met4 bar in the gap"""
    pitch_x, gap = 31.86, 1.5
    upper = top - 0.2 - 30
    y = upper - gap - 30
    places = [(x + i * pitch_x, y) for i in range(4)] + [(x + i * pitch_x, upper) for i in range(3)]
    plates = [mim(canvas, px, py, 30, 30)[0] for px, py in places]
    canvas.box(MET3, x - 0.2, y + 30, x + 2 * pitch_x + 31.66, upper)
    level = y + 30 + gap / 2
    bar = canvas.box(MET4, reach, level - 0.2, x + 3 * pitch_x + 17, level + 0.2)
    for plate in plates:
        cx = (plate[0] + plate[2]) / 2
        canvas.box(MET4, cx - 2, min(plate[3], bar[1]), cx + 2, max(plate[1], bar[3]))
    feeds = [px + 30.45 for px, _ in places[4:]]
    return {"bar": bar, "feeds": feeds}


def draw(layout):
    canvas = Canvas(layout, "bgr_core")

    # resistor field and its substrate ring
    field_x = 0.3
    field_width = 2 * 1.5 + (R_SLOTS - 1) * R_PITCH_X + R_WIDTH
    array_top = 1.5 + (R_ROWS - 1) * R_PITCH_Y + R_LENGTH + 2 * HEAD
    strip_y = array_top + 1.0
    ring_top = strip_y + 0.5 + 1.0 + RD_LENGTH + 2 * HEAD + 1.5
    bottom, top, left, right = ring(canvas, field_x, 0, field_x + field_width, ring_top, "p")
    middle = tap(canvas, field_x + 0.5, strip_y, field_x + field_width - 0.5, strip_y + 0.5, "p", joined=True)
    resistors = resistor_array(canvas, field_x + 1.5, 1.5)
    drains = drain_array(canvas, field_x + 14.7, strip_y + 1.5, middle[1] + 0.1, top[3] - 0.1)

    # mirror
    mirror_y = ring_top + 0.48 + 1.58
    row = mirror(canvas, 1.92, mirror_y)
    mirror_top = mirror_y + 21.7 + 21.98

    # gate capacitors under the mims, pnp array beside them and clear of the lower mims
    drop_x = 0.6
    caps = gate_caps(canvas, 1.1, mirror_top + 0.67, drop_x - 0.3)
    band_top = mirror_top + 0.67 + 29.2 + 29.18
    mims = compensation_mims(canvas, 2.3, band_top, drop_x - 0.3)
    pnp = pnp_array(canvas, pnp_cell(layout), caps["right"] + 1.6, mims["bar"][3] + 1.32)

    # drain buses, both rows' sets tied by the met3 drop; vref's drop lands beside its sense stack
    vref_force, vref_sense = kelvin(canvas, resistors["vref"], force_top=3)
    reach = {"d1": inset(drains["d1"]), "d2": inset(drains["d2"]), "vref": vref_force}
    for net, pad in reach.items():
        target_x = centre(pad)[0]
        levels = [buses[net] for buses in row["buses"]]
        for level in levels:
            xs = row["spans"][net] + [target_x]
            canvas.box(MET2, min(xs) - 0.25, level - 0.25, max(xs) + 0.25, level + 0.25)
            via2(canvas, target_x - 0.25, level - 0.25, target_x + 0.25, level + 0.25)
        if net != "vref":
            via_stack(canvas, *pad, 3)
        canvas.box(MET3, target_x - LINE / 2, pad[1], target_x + LINE / 2, max(levels) + 0.25)
    canvas.box(MET4, vref_sense[0], vref_sense[1], vref_sense[2], strip_y + 9.0)
    canvas.label(MET4, "vref", centre(vref_sense)[0], strip_y + 8.0,
                 (vref_sense[0], strip_y + 7.0, vref_sense[2], strip_y + 9.0))

    # vg: mirror bar, capacitor bars and the mim top plates
    for link_x in LINKS:
        via1(canvas, link_x - 0.2, caps["bar"][1] + 0.07, link_x + 0.2, caps["bar"][3] - 0.07)
        canvas.box(MET2, link_x - 0.3, row["bar"][1] + 0.07, link_x + 0.3, caps["bar"][3] - 0.07)
    drop_y = (mims["bar"][1] + mims["bar"][3]) / 2
    via_point(canvas, drop_x, drop_y, 4, size=0.6)
    for bar in (caps["bar"], caps["upper_bar"]):
        via1(canvas, drop_x - 0.2, bar[1] + 0.07, drop_x + 0.2, bar[3] - 0.07)
    canvas.box(MET2, drop_x - 0.3, caps["bar"][1] + 0.07, drop_x + 0.3, caps["upper_bar"][3] - 0.07)
    canvas.label(MET2, "vg", drop_x, drop_y - 5.0)

    # capacitor columns and well to the mirror ring
    for link_x in (caps["columns"][1], caps["columns"][-2]):
        column_y = caps["bottom"] + 1.0
        via1(canvas, link_x - 0.2, column_y - 0.2, link_x + 0.2, column_y + 0.2)
        via1(canvas, link_x - 0.2, row["top"][1] + 0.01, link_x + 0.2, row["top"][3] - 0.01)
        canvas.box(MET2, link_x - 0.2, row["top"][1] + 0.01, link_x + 0.2, column_y + 0.2)

    # mim bottom plates down to the capacitor tap strip, beside the upper units
    level = (caps["middle"][1] + caps["middle"][3]) / 2
    for link_x in mims["feeds"]:
        via1(canvas, link_x - 0.2, level - 0.2, link_x + 0.2, level + 0.2)
        via2(canvas, link_x - 0.2, level - 0.2, link_x + 0.2, level + 0.2)

    # The pnp wires come down a lane right of the mirror and enter the field over its head rows,
    # never over a resistor body: e2 and e3 on met3, va's force and both sense wires on met4.
    lane = pnp["va_force"][0] - 0.5
    heads_low = resistors["e2"][1] + 0.1
    turn_x = drains["vb"][2] + 2.3
    turn_y = strip_y + 5.6

    # e2 from r1's last unit to the q2 ring
    e2 = resistors["e2"]
    stack(canvas, e2)
    e2_x = lane + 0.4
    canvas.box(MET3, e2[0], heads_low, turn_x + E2_WIDTH, strip_y + 1.1)
    canvas.box(MET3, turn_x, heads_low, turn_x + E2_WIDTH, turn_y + E2_WIDTH)
    canvas.box(MET3, turn_x, turn_y, e2_x + E2_WIDTH, turn_y + E2_WIDTH)
    canvas.box(MET3, e2_x, turn_y, e2_x + E2_WIDTH, pnp["e2"][3] + 1.0)
    canvas.box(MET2, pnp["e2"][2], pnp["e2"][1], e2_x + E2_WIDTH, pnp["e2"][3])
    canvas.box(MET3, pnp["e2"][2], pnp["e2"][1] - 1.0, e2_x + E2_WIDTH, pnp["e2"][3] + 1.0)
    via2(canvas, e2_x, pnp["e2"][1], e2_x + E2_WIDTH, pnp["e2"][3])

    # e3 from r2's last unit to q3
    e3 = resistors["e3"]
    stack(canvas, e3)
    e3_x = pnp["va_sense"][0] + 0.8
    q3_y = centre(pnp["e3"])[1]
    canvas.box(MET3, e3[0], heads_low, e3_x, heads_low + E3_WIDTH)
    canvas.box(MET3, e3_x - E3_WIDTH, heads_low, e3_x, q3_y + E3_WIDTH / 2)
    canvas.box(MET3, pnp["e3"][0], q3_y - E3_WIDTH / 2, e3_x, q3_y + E3_WIDTH / 2)

    # va's force from rd1's end to q1
    va = inset(drains["va"])
    via_stack(canvas, *va, 4)
    canvas.box(MET4, va[0], va[1], lane + 1.0, va[3])
    canvas.box(MET4, lane, va[1], lane + 1.0, pnp["va_force"][1])

    # vb's force from rd2's end to r1's top, on met2 over the tap strip
    vb_force, vb_sense = kelvin(canvas, resistors["vb"])
    rd2 = inset(drains["vb"])
    via1(canvas, *rd2)
    track_low, track_high = strip_y - 0.3, strip_y + 0.7
    canvas.box(MET2, rd2[0], track_low, rd2[2], rd2[3])
    canvas.box(MET2, vb_force[0], track_low, rd2[2], track_high)
    canvas.box(MET2, vb_force[0], vb_force[1], vb_force[0] + 1.0, track_high)

    # sense wires to the va and vb pins, side by side in the lane
    pin_y = pnp["va_force"][1] - 30.0
    vb_x = e2_x + E2_WIDTH - SENSE
    sense_y = (track_low + track_high) / 2
    canvas.box(MET4, vb_sense[0], vb_sense[1], vb_sense[2], sense_y + SENSE / 2)
    canvas.box(MET4, vb_sense[0], sense_y - SENSE / 2, vb_x + SENSE, sense_y + SENSE / 2)
    canvas.box(MET4, vb_x, sense_y - SENSE / 2, vb_x + SENSE, pin_y + 1.0)
    va_x = pnp["va_sense"][0] - SENSE / 2
    canvas.box(MET4, va_x, pin_y - 1.0, va_x + SENSE, pnp["va_sense"][1])
    canvas.label(MET4, "va", va_x + SENSE / 2, pin_y, (va_x, pin_y - 1.0, va_x + SENSE, pin_y + 1.0))
    canvas.label(MET4, "vb", vb_x + SENSE / 2, pin_y, (vb_x, pin_y - 1.0, vb_x + SENSE, pin_y + 1.0))

    # vss star at the pnp ring's corner, a met2 strap down the lane to the field's ring
    ring_low = pnp["ring"][1]
    strap_right = pnp["ring"][2] - 0.1
    canvas.box(MET1, lane, ring_low - 1.5, strap_right, ring_low + 0.46)
    via1(canvas, lane, ring_low - 1.5, strap_right, ring_low + 0.4)
    canvas.box(MET2, lane, 2.0, strap_right, ring_low + 0.4)
    via1(canvas, right[0] + 0.06, 2.0, right[2] + 1.6, ring_top - 2.0)
    canvas.box(MET2, right[0] + 0.06, 2.0, strap_right, ring_top - 2.0)
    canvas.label(MET2, "vss", (lane + strap_right) / 2, ring_low - 0.5,
                 (lane, ring_low - 1.5, strap_right, ring_low + 0.4))

    # supplies
    canvas.label(MET1, "vdd", *centre(row["ring"]))
    return canvas.cell
