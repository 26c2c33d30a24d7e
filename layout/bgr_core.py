from layout import kit
from layout.kit import (LI, MET1, MET2, MET3, MET4, NWELL, PSDM, RPM, TAP, Canvas, mim, mos, pnp_cell, resistor,
                        tap, via1, via2, via3, via_point)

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


def bridge(canvas, a, b):
    """met2 between two head pads, with a via1 on each"""
    (xa, ya), (xb, yb) = centre(a), centre(b)
    for x, y in ((xa, ya), (xb, yb)):
        via1(canvas, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.box(MET2, min(xa, xb) - 0.2, min(ya, yb) - 0.2, max(xa, xb) + 0.2, max(ya, yb) + 0.2)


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
    x, y = centre(pad)
    via_point(canvas, x, y, top)
    return x, y


def route(canvas, points, layers):
    """orthogonal path through points, segment i on layers[i], with via3 at the corners"""
    half = LINE / 2
    for (xa, ya), (xb, yb), layer in zip(points, points[1:], layers):
        canvas.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
    for (x, y), before, after in zip(points[1:-1], layers, layers[1:]):
        if before != after:
            via3(canvas, x - half, y - half, x + half, y + half)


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

    # r2 snakes through the rows, two centre slots left to r1
    r2 = []
    for row in range(R_ROWS):
        right = range(12, 19) if row == R_ROWS - 1 else range(12, 21)
        slots = list(range(1, 10)) + list(right)
        if row % 2:
            slots.reverse()
        r2 += [(grid[slot, row], slot, row) for slot in slots]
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
    """5 x 6 units: q2 around q1, q3 beside them, dummies around all"""
    size = kit.PNP_SIZE
    q1, q3 = (2, 2), (4, 2)
    q2 = [(c, r) for c in (1, 2, 3) for r in (1, 2, 3) if (c, r) != q1]
    for c in range(6):
        for r in range(5):
            ox, oy = x + c * size, y + r * size
            canvas.place(cell, ox, oy)
            dummy = (c, r) not in q2 and (c, r) not in (q1, q3)
            # base to collector, and to the emitter on a dummy
            canvas.box(LI, ox + 3.0, oy + 0.4, ox + 3.7, oy + (1.8 if dummy else 1.1))
            if c < 5:
                canvas.box(LI, ox + size - 0.35, oy + 3.0, ox + size + 0.35, oy + 3.7)
            if r < 4:
                canvas.box(LI, ox + 3.0, oy + size - 0.35, ox + 3.7, oy + size + 0.35)

    # collector taps of neighbours sit 0.26 apart, so merge them
    for c in range(1, 6):
        canvas.box(TAP, x + c * size - 0.2, y + 0.13, x + c * size + 0.2, y + 5 * size - 0.13)
    for r in range(1, 5):
        canvas.box(TAP, x + 0.13, y + r * size - 0.2, x + 6 * size - 0.13, y + r * size + 0.2)

    # substrate ring, joined to the outer collectors
    width, height = 6 * size, 5 * size
    outline = (x - 1.0, y - 1.0, x + width + 1.0, y + height + 1.0)
    ring(canvas, *outline, "p")
    for edge in ((x - 1.2, y - 1.2, x + width + 1.2, y + 0.1), (x - 1.2, y + height - 0.1, x + width + 1.2, y + height + 1.2),
                 (x - 1.2, y - 1.2, x + 0.1, y + height + 1.2), (x + width - 0.1, y - 1.2, x + width + 1.2, y + height + 1.2)):
        canvas.box(PSDM, *edge)
    for c in range(6):
        canvas.box(LI, x + c * size + 3.0, y - 0.7, x + c * size + 3.7, y + 0.4)
        canvas.box(LI, x + c * size + 3.0, y + height - 0.4, x + c * size + 3.7, y + height + 0.7)
    for r in range(5):
        canvas.box(LI, x - 0.7, y + r * size + 3.0, x + 0.4, y + r * size + 3.7)
        canvas.box(LI, x + width - 0.4, y + r * size + 3.0, x + width + 0.7, y + r * size + 3.7)

    def emitter(c, r):
        return x + c * size + 2.4, y + r * size + 2.4, x + c * size + 4.3, y + r * size + 4.3

    # e2 ring on met2, led out along the lower row past q3's column
    for c, r in q2:
        via1(canvas, *emitter(c, r))
    for r in (1, 3):
        canvas.box(MET2, emitter(1, r)[0], emitter(1, r)[1], emitter(3, r)[2], emitter(3, r)[3])
    for c in (1, 3):
        canvas.box(MET2, emitter(c, 1)[0], emitter(c, 1)[1], emitter(c, 3)[2], emitter(c, 3)[3])
    e2_x, e2_y = x + 5 * size + 0.6, centre(emitter(3, 1))[1]
    canvas.box(MET2, emitter(3, 1)[2], e2_y - 0.3, e2_x + 0.3, e2_y + 0.3)
    via2(canvas, e2_x - 0.3, e2_y - 0.3, e2_x + 0.3, e2_y + 0.3)

    # q1 and q3 straight up to met3
    for c, r in (q1, q3):
        via1(canvas, *emitter(c, r))
        via2(canvas, *emitter(c, r))
    return {"va": centre(emitter(*q1)), "e2": (e2_x, e2_y), "e3": centre(emitter(*q3)),
            "lane_x": x + 5 * size + 4.3, "lane_y": y + 3.5 * size}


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

    # gate capacitors under the mims, pnp array beside them
    drop_x = 0.6
    caps = gate_caps(canvas, 1.1, mirror_top + 0.67, drop_x - 0.3)
    band_top = mirror_top + 0.67 + 29.2 + 29.18
    mims = compensation_mims(canvas, 2.3, band_top, drop_x - 0.3)
    pnp = pnp_array(canvas, pnp_cell(layout), caps["right"] + 1.6, band_top - 1.0 - 5 * kit.PNP_SIZE)

    # drain buses, both rows' sets tied by the met3 drop
    reach = {"d1": drains["d1"], "d2": drains["d2"], "vref": resistors["vref"]}
    for net, pad in reach.items():
        target_x = centre(pad)[0]
        levels = [buses[net] for buses in row["buses"]]
        for level in levels:
            xs = row["spans"][net] + [target_x]
            canvas.box(MET2, min(xs) - 0.25, level - 0.25, max(xs) + 0.25, level + 0.25)
            via2(canvas, target_x - 0.25, level - 0.25, target_x + 0.25, level + 0.25)
        tx, ty = stack(canvas, pad)
        canvas.box(MET3, tx - LINE / 2, ty - 0.2, tx + LINE / 2, max(levels) + 0.25)
    canvas.label(MET3, "vref", centre(resistors["vref"])[0], strip_y + 6.0)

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

    # emitters down the free column right of the lowest mim, across on met4 over the mirror
    va_x, va_y = pnp["va"]
    e2_x, e2_y = pnp["e2"]
    e3_x, e3_y = pnp["e3"]
    va_pad = stack(canvas, drains["va"])
    e2_pad = stack(canvas, resistors["e2"])
    e3_pad = stack(canvas, resistors["e3"])
    route(canvas, [(va_x, va_y), (va_x, pnp["lane_y"]), (pnp["lane_x"], pnp["lane_y"]), (pnp["lane_x"], mirror_y + 11.0),
                   (va_pad[0], mirror_y + 11.0), va_pad], [MET3, MET3, MET3, MET4, MET3])
    route(canvas, [(e2_x, e2_y), (e2_x, mirror_y + 7.0), (e2_pad[0], mirror_y + 7.0), e2_pad], [MET3, MET4, MET3])
    route(canvas, [(e3_x, e3_y), (e3_x, mirror_y + 3.0), (e3_pad[0], mirror_y + 3.0), e3_pad], [MET3, MET4, MET3])
    canvas.label(MET3, "va", va_pad[0], va_pad[1] + 3.0)

    # vb from rd2's end to r1's top
    vb_from = stack(canvas, drains["vb"])
    vb_to = stack(canvas, resistors["vb"])
    vb_level = strip_y + 7.0
    route(canvas, [vb_from, (vb_from[0], vb_level), (vb_to[0], vb_level), vb_to], [MET3, MET4, MET3])
    canvas.label(MET3, "vb", vb_to[0], vb_to[1] + 3.0)

    # supplies
    canvas.label(MET1, "vdd", *centre(row["ring"]))
    canvas.label(MET1, "vss", *centre(bottom))
    return canvas.cell
