#!/usr/bin/env python3
import argparse
import os
import sys
import time

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# sheet resistance (ohm/sq) and resistance of one cut (ohm) of sky130A at typical, as the kit's
# Magic technology file gives them (extraction rules, style ngspice: resist and contact lines)
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

METALS = {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
CUTS = {"mcon": ((67, 44), "li", "met1"), "via1": ((68, 44), "met1", "met2"),
        "via2": ((69, 44), "met2", "met3"), "via3": ((70, 44), "met3", "met4")}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
POLY, POLY_RES, LICON = (66, 20), (66, 13), (66, 44)
DIFF, TAP, NSDM, PNP_MARK = (65, 20), (65, 44), (93, 44), (82, 44)

# mesh pitch, coarser on large nets; the two differ by under 4 % on every path here
GRID, COARSE_GRID, MOST_CELLS = 0.05, 0.1, 120000
PIN_REACH = 0.5

# operating point that turns resistance into error voltage: 10 uA a branch at 27 C,
# unit resistor of about 537 ohm (res_high_po_5p73, l 8.2, heads included)
BRANCH = 10e-6
UNIT = 537.0


class Missing(Exception):
    pass


class Drawing:
    """flattened metal of one cell, its metal-only connectivity and its device terminals"""

    def __init__(self, path):
        self.path = path
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.top.flatten(True)
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name, spec in list(METALS.items()) + [(name, spec) for name, (spec, _, _) in CUTS.items()]:
            self.layers[name] = self.l2n.make_layer(self.layout.layer(*spec), name)
        for name in METALS:
            self.l2n.connect(self.layers[name])
        for name, (_, lower, upper) in CUTS.items():
            self.l2n.connect(self.layers[lower], self.layers[name])
            self.l2n.connect(self.layers[name], self.layers[upper])
        texts = {}
        for name, spec in TEXTS.items():
            texts[name] = self.l2n.make_text_layer(self.layout.layer(*spec), name + "_text")
            self.l2n.connect(self.layers[name], texts[name])
        self.l2n.extract_netlist()

        # labels: text, metal and place
        self.labels = []
        for name, spec in TEXTS.items():
            shapes = self.top.shapes(self.layout.layer(*spec))
            for shape in shapes.each():
                if shape.is_text():
                    self.labels.append((shape.text_string, name, shape.text_dpos))

        self.solved = {}
        self.heads = self._heads()
        self.emitters, self.collectors = self._pnps()
        self.substrate_taps = self._substrate_taps()
        self.drain_contacts = self.region(LICON) & (self.region(DIFF) - self.region(PNP_MARK))

    def region(self, spec):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*spec)))

    def net_at(self, metal, point):
        return self.l2n.probe_net(self.layers[metal], point)

    def net_of(self, metal, region):
        """the one net of the given metal under a terminal region"""
        for polygon in region.each():
            point = polygon.bbox().center().to_dtype(self.dbu)
            net = self.net_at(metal, point)
            if net is not None:
                return net
        return None

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.layers[name], True)

    def label(self, text):
        """metal, net and pin region of a port label; fails when absent"""
        found = [(metal, place) for label, metal, place in self.labels if label == text]
        if not found:
            raise Missing(f"no label {text}")
        metal, place = found[0]
        net = self.net_at(metal, place)
        if net is None:
            raise Missing(f"label {text} lies on no {metal}")
        pins = self.region(PINS[metal]) if metal in PINS else db.Region()
        reach = db.DBox(place.x - PIN_REACH, place.y - PIN_REACH, place.x + PIN_REACH, place.y + PIN_REACH)
        area = db.Region(reach.to_itype(self.dbu))
        pin = pins.interacting(area)
        pin = pin if not pin.is_empty() else area
        return metal, net, pin & self.shapes(net, metal)

    def _heads(self):
        """res_high_po heads: (poly width, li contact region, unit id); units in poly order"""
        poly = self.region(POLY)
        body = self.region(POLY_RES)
        licon = self.region(LICON)
        heads = []
        for unit, polygon in enumerate(poly.interacting(body).each()):
            shape = db.Region(polygon)
            width = (shape & body).bbox().width() * self.dbu
            for end in (shape - body).each():
                contacts = licon & db.Region(end)
                if contacts.is_empty():
                    continue
                heads.append({"width": round(width, 2), "contacts": contacts, "unit": unit,
                              "net": self.net_of("li", contacts)})
        return heads

    def _pnps(self):
        marks = self.region(PNP_MARK)
        licon = self.region(LICON)
        collectors_all = (self.region(TAP) - self.region(NSDM)) & marks
        emitters, collectors = [], []
        for mark in marks.each():
            cell = db.Region(mark)
            emitter = licon & (self.region(DIFF) & cell)
            collector = licon & (collectors_all & cell)
            emitters.append({"contacts": emitter, "net": self.net_of("li", emitter), "box": mark.bbox()})
            collectors.append({"contacts": collector, "net": self.net_of("li", collector), "box": mark.bbox()})
        return emitters, collectors

    def _substrate_taps(self):
        """p taps outside the pnp array, each with its licons"""
        marks = self.region(PNP_MARK)
        array = db.Region(marks.bbox().enlarged(int(2.0 / self.dbu), int(2.0 / self.dbu)))
        licon = self.region(LICON)
        taps = []
        for polygon in ((self.region(TAP) - self.region(NSDM)) - array).merged().each():
            contacts = licon & db.Region(polygon)
            if not contacts.is_empty():
                taps.append({"contacts": contacts, "net": self.net_of("li", contacts)})
        return taps

    def heads_on(self, net, width=None):
        return [head for head in self.heads if same(head["net"], net) and (width is None or head["width"] == width)]

    def emitters_on(self, net):
        return [index for index, emitter in enumerate(self.emitters) if same(emitter["net"], net)]


def same(a, b):
    return a is not None and b is not None and a.cluster_id == b.cluster_id


class Grid:
    """resistive mesh of one net: square cells of the metals, cuts between them"""

    def __init__(self, drawing, net, shapes=None):
        self.dbu = drawing.dbu
        shapes = shapes or net_shapes(drawing, net)
        area = sum(shapes[name].merged().area() for name in METALS) * self.dbu ** 2
        self.pitch = pitch = GRID if area / GRID ** 2 < MOST_CELLS else COARSE_GRID
        box = db.Box()
        metal = {}
        for name in METALS:
            metal[name] = shapes[name]
            box += metal[name].bbox()
        self.x0, self.y0 = box.left * self.dbu, box.bottom * self.dbu
        self.nx = int(np.ceil(box.width() * self.dbu / pitch)) + 1
        self.ny = int(np.ceil(box.height() * self.dbu / pitch)) + 1

        # cells of each metal
        self.index = {}
        count = 0
        for name, region in metal.items():
            mask = np.zeros((self.nx, self.ny), dtype=bool)
            for polygon in region.merged().each():
                for piece in polygon.decompose_trapezoids():
                    i0, i1, j0, j1 = self._span(piece.bbox())
                    mask[i0:i1, j0:j1] = True
            index = np.full((self.nx, self.ny), -1, dtype=np.int64)
            cells = int(mask.sum())
            index[mask] = np.arange(count, count + cells)
            count += cells
            self.index[name] = index
        self.count = count

        rows, cols, values = [], [], []

        def add(a, b, g):
            rows.append(a)
            cols.append(b)
            values.append(g)

        # lateral conductance, one square a step
        for name, index in self.index.items():
            g = 1.0 / SHEET[name]
            for a, b in ((index[:-1, :], index[1:, :]), (index[:, :-1], index[:, 1:])):
                both = (a >= 0) & (b >= 0)
                add(a[both], b[both], np.full(int(both.sum()), g))

        # cuts, each spread over the cells that it covers
        self.cuts = {}
        for name, (_, lower, upper) in CUTS.items():
            placed = 0
            for polygon in shapes[name].each():
                i0, i1, j0, j1 = self._span(polygon.bbox())
                a = self.index[lower][i0:i1, j0:j1].ravel()
                b = self.index[upper][i0:i1, j0:j1].ravel()
                both = (a >= 0) & (b >= 0)
                if not both.any():
                    continue
                placed += 1
                add(a[both], b[both], np.full(int(both.sum()), 1.0 / CUT[name] / both.sum()))
            self.cuts[name] = placed
        a = np.concatenate(rows)
        b = np.concatenate(cols)
        g = np.concatenate(values)
        self.edges = (a, b, g)

    def _span(self, box):
        x0, x1 = box.left * self.dbu, box.right * self.dbu
        y0, y1 = box.bottom * self.dbu, box.top * self.dbu
        i0 = int(np.ceil((x0 - self.x0) / self.pitch - 0.5 - 1e-9))
        i1 = int(np.floor((x1 - self.x0) / self.pitch - 0.5 + 1e-9)) + 1
        j0 = int(np.ceil((y0 - self.y0) / self.pitch - 0.5 - 1e-9))
        j1 = int(np.floor((y1 - self.y0) / self.pitch - 0.5 + 1e-9)) + 1
        return max(i0, 0), min(i1, self.nx), max(j0, 0), min(j1, self.ny)

    def cells(self, metal, region):
        """mesh nodes of a metal under a region"""
        found = []
        for polygon in region.merged().each():
            for piece in polygon.decompose_trapezoids():
                i0, i1, j0, j1 = self._span(piece.bbox())
                block = self.index[metal][i0:i1, j0:j1].ravel()
                found.append(block[block >= 0])
        found = np.unique(np.concatenate(found)) if found else np.zeros(0, dtype=np.int64)
        return found

    def solve(self, sources, ground, probes=()):
        """potentials of equipotential terminals and averaged probes

        sources: list of (node array, current in A) driven into the mesh; ground: node array
        held at 0. Returns (source potentials, probe potentials) in V; a terminal that the
        mesh does not join to ground raises Missing.
        """
        terminals = [nodes for nodes, _ in sources] + [ground]
        for nodes in terminals:
            if len(nodes) == 0:
                raise Missing("terminal with no metal under it")
        merge = np.arange(self.count)
        for nodes in terminals:
            merge[nodes] = nodes[0]
        a, b, g = self.edges
        a, b = merge[a], merge[b]
        keep = a != b
        a, b, g = a[keep], b[keep], g[keep]
        matrix = coo_matrix((np.concatenate([g, g]), (np.concatenate([a, b]), np.concatenate([b, a]))),
                            shape=(self.count, self.count)).tocsr()
        _, component = connected_components(matrix, directed=False)
        home = component[ground[0]]
        for nodes, _ in sources:
            if component[nodes[0]] != home:
                raise Missing("terminals not joined by metal")
        live = np.flatnonzero((component == home) & (merge == np.arange(self.count)))
        live = live[live != ground[0]]
        position = np.full(self.count, -1, dtype=np.int64)
        position[live] = np.arange(len(live))
        degree = np.asarray(matrix.sum(axis=1)).ravel()
        laplacian = (-matrix)[live][:, live].tocsc()
        laplacian = laplacian + coo_matrix((degree[live], (np.arange(len(live)), np.arange(len(live)))),
                                           shape=laplacian.shape).tocsc()
        current = np.zeros(len(live))
        for nodes, amps in sources:
            current[position[nodes[0]]] += amps
        solution = spsolve(laplacian, current, permc_spec="MMD_AT_PLUS_A")
        potential = np.zeros(self.count)
        potential[live] = solution
        potential = potential[merge]
        return ([potential[nodes[0]] for nodes, _ in sources],
                [float(np.mean(potential[nodes])) if len(nodes) else float("nan") for nodes in probes])


def net_shapes(drawing, net):
    return {name: drawing.shapes(net, name) for name in list(METALS) + list(CUTS)}


def resistance(drawing, net, start, end, probe=None):
    """two-terminal resistance from start to end (each (metal, region)), and the drop from
    probe to end per ampere flowing from start to end

    Nets of the same shape, such as the links of a resistor array, are solved once.
    """
    shapes = net_shapes(drawing, net)
    box = db.Box()
    for region in shapes.values():
        box += region.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    terminals = [start, end] + ([probe] if probe else [])
    key = tuple(str(shapes[name].moved(shift.disp).merged()) for name in sorted(shapes)) + \
        tuple((metal, str(region.moved(shift.disp).merged())) for metal, region in terminals)
    if key not in drawing.solved:
        grid = Grid(drawing, net, shapes=shapes)
        source = grid.cells(*start)
        sink = grid.cells(*end)
        probes = [grid.cells(*probe)] if probe else []
        (top,), drops = grid.solve([(source, 1.0)], sink, probes)
        drawing.solved[key] = (top, drops[0] if probe else None)
    return drawing.solved[key]


def chain(drawing, first):
    """units of a resistor chain from its first head; returns the link heads, the last head and the
    number of units, a unit shorted head to head being passed over as a wire"""
    links, head = [], first
    seen = {head["unit"]}
    passed = set()
    while True:
        other = [h for h in drawing.heads if h["unit"] == head["unit"] and h is not head]
        if len(other) != 1:
            raise Missing("resistor unit without two heads")
        exit_head = other[0]
        here = drawing.heads_on(exit_head["net"])
        onward = {h["unit"] for h in here if h["unit"] not in seen}
        shorted = {unit for unit in onward if sum(h["unit"] == unit for h in here) == 2}
        seen |= shorted
        passed |= shorted
        onward -= shorted
        if not onward:
            return links, exit_head, len(seen) - len(passed)
        if len(onward) != 1:
            raise Missing("resistor chain branches")
        head = next(h for h in here if h["unit"] in onward)
        links.append((exit_head, head))
        seen.add(head["unit"])


def measure(path):
    drawing = Drawing(path)
    rows = []
    errors = []
    notes = []

    def row(name, start, end, ohms, amps, note="", volts=None):
        rows.append((name, start, end, ohms, amps, ohms * amps if volts is None else volts, note))

    def attempt(step):
        try:
            step()
        except Missing as problem:
            errors.append(f"{step.__name__}: {problem}")

    found = {}

    # va: rd1's end to q1's emitter; the label is where the ota senses
    def va_path():
        metal, net, pin = drawing.label("va")
        q1 = drawing.emitters_on(net)
        rd1 = drawing.heads_on(net, 1.41)
        if len(q1) != 1 or len(rd1) != 1:
            raise Missing(f"va joins {len(q1)} emitters and {len(rd1)} drain resistor heads, not one each")
        emitter = ("li", drawing.emitters[q1[0]]["contacts"])
        force, sense = resistance(drawing, net, ("li", rd1[0]["contacts"]), emitter, (metal, pin))
        row("va force", "rd1 end", "q1 emitter", force, BRANCH)
        row("va sense", "q1 emitter", "va pin", sense, BRANCH, "shared with the current path")
        found["e_a"] = sense * BRANCH
        found["q1"] = q1[0]

    # vb: rd2's end to r1's top; the label is where the ota senses
    def vb_path():
        metal, net, pin = drawing.label("vb")
        r1 = drawing.heads_on(net, 5.73)
        rd2 = drawing.heads_on(net, 1.41)
        if len(r1) != 1 or len(rd2) != 1:
            raise Missing(f"vb joins {len(r1)} r1 heads and {len(rd2)} drain resistor heads, not one each")
        force, sense = resistance(drawing, net, ("li", rd2[0]["contacts"]), ("li", r1[0]["contacts"]), (metal, pin))
        row("vb force", "rd2 end", "r1 top", force, BRANCH)
        row("vb sense", "r1 top", "vb pin", sense, BRANCH, "shared with the current path")
        found["e_b"] = sense * BRANCH
        found["r1_top"] = r1[0]

    # r1 and its links, then e2 to q2's emitters
    def r1_path():
        if "r1_top" not in found:
            raise Missing("r1's top not found")
        links, last, units = chain(drawing, found["r1_top"])
        total = sum(resistance(drawing, a["net"], ("li", a["contacts"]), ("li", b["contacts"]))[0] for a, b in links)
        row("r1 links", f"{units} units", f"{len(links)} links", total, BRANCH)
        q2 = drawing.emitters_on(last["net"])
        if len(q2) != 8:
            raise Missing(f"r1's bottom joins {len(q2)} emitters, not eight")
        emitters = db.Region()
        for index in q2:
            emitters += drawing.emitters[index]["contacts"]
        ohms, _ = resistance(drawing, last["net"], ("li", last["contacts"]), ("li", emitters))
        row("e2 route", "r1 bottom", "q2 emitters", ohms, BRANCH)
        found["r1"] = (units, total + ohms)
        found["q2"] = q2

    # vref: m3's drain bus to r2's top, r2 and its links, then e3 to q3's emitter
    def r2_path():
        metal, net, pin = drawing.label("vref")
        top = drawing.heads_on(net, 5.73)
        if len(top) != 1:
            raise Missing(f"vref joins {len(top)} r2 heads, not one")
        drains = drawing.drain_contacts & drawing.shapes(net, "li")
        if drains.is_empty():
            raise Missing("vref joins no transistor drain")
        force, sense = resistance(drawing, net, ("li", drains), ("li", top[0]["contacts"]), (metal, pin))
        row("vref force", "m3 drains", "r2 top", force, BRANCH)
        row("vref sense", "r2 top", "vref pin", sense, BRANCH, "shared with the current path")
        found["e_ref"] = sense * BRANCH
        links, last, units = chain(drawing, top[0])
        total = sum(resistance(drawing, a["net"], ("li", a["contacts"]), ("li", b["contacts"]))[0] for a, b in links)
        row("r2 links", f"{units} units", f"{len(links)} links", total, BRANCH)
        q3 = drawing.emitters_on(last["net"])
        if len(q3) != 1:
            raise Missing(f"r2's bottom joins {len(q3)} emitters, not one")
        ohms, _ = resistance(drawing, last["net"], ("li", last["contacts"]), ("li", drawing.emitters[q3[0]]["contacts"]))
        row("e3 route", "r2 bottom", "q3 emitter", ohms, BRANCH)
        found["r2"] = (units, total + ohms)
        found["q3"] = q3[0]

    # collector ring: every pnp's collector to the vss pin, in metal alone
    def ring_path():
        for key in ("q1", "q2", "q3"):
            if key not in found:
                raise Missing(f"{key} not found")
        ring = drawing.collectors[found["q1"]]["net"]
        box = db.Box()
        for name in METALS:
            box += drawing.shapes(ring, name).bbox()
        box = box.to_dtype(drawing.dbu)
        ports = [name for name in (ring.name or "").split(",") if name.islower()]
        notes.append(f"pnp collector ring: a net from ({box.left:.1f}, {box.bottom:.1f}) to ({box.right:.1f}, {box.top:.1f}) um, "
                     f"port label {', '.join(ports) or 'none'}")
        metal, net, pin = drawing.label("vss")
        devices = [("q1", [found["q1"]], BRANCH), ("q2", found["q2"], BRANCH), ("q3", [found["q3"]], BRANCH)]
        for name, members, _ in devices:
            for index in members:
                if not same(drawing.collectors[index]["net"], net):
                    raise Missing(f"{name}'s collector has no metal path to the vss pin")
        field = [tap for tap in drawing.substrate_taps if not same(tap["net"], net)]
        if field:
            raise Missing(f"{len(field)} substrate taps of the resistor field have no metal path to the vss pin")
        notes.append(f"the vss pin's net holds the collectors of all {len(drawing.collectors)} pnp units and every "
                     f"substrate tap outside the pnp array ({len(drawing.substrate_taps)} merged tap shapes)")

        grid = Grid(drawing, net)
        ground = grid.cells(metal, pin)
        together = np.unique(np.concatenate([grid.cells("li", drawing.collectors[i]["contacts"])
                                             for _, members, _ in devices for i in members]))
        (ohms,), _ = grid.solve([(together, 1.0)], ground)
        row("ring tie", "q1 to q3 collectors", "vss pin", ohms, 3 * BRANCH)
        sources = []
        for name, members, amps in devices:
            for index in members:
                sources.append((grid.cells("li", drawing.collectors[index]["contacts"]), amps / len(members)))
        rises, _ = grid.solve(sources, ground)
        q1, q2, q3 = rises[0], float(np.mean(rises[1:9])), rises[9]
        found["bases"] = (q1, q2, q3)
        for name, value in (("q1", q1), ("q2", q2), ("q3", q3)):
            row(f"{name} base", "collector", "vss pin", None, BRANCH, "rise with all three at their currents", value)

    for step in (va_path, vb_path, r1_path, r2_path, ring_path):
        attempt(step)
    return drawing, rows, found, errors, notes


def report(rows, found, errors, notes, out=sys.stdout):
    print(f"{'path':<14} {'from':<20} {'to':<14} {'ohm':>9} {'uA':>6} {'uV':>8}  note", file=out)
    for name, start, end, ohms, amps, volts, note in rows:
        value = "-" if ohms is None else f"{ohms:.3f}"
        print(f"{name:<14} {start:<20} {end:<14} {value:>9} {amps * 1e6:6.1f} {volts * 1e6:8.2f}  {note}", file=out)
    for note in notes:
        print(note, file=out)
    if {"e_a", "e_b", "e_ref", "r1", "r2", "bases"} <= found.keys():
        (n1, r1), (n2, r2) = found["r1"], found["r2"]
        q1, q2, q3 = found["bases"]
        # VREF = VBE3 + q3's base + e_ref + (r2 / r1)(dVBE + q1's base - q2's base + e_a - e_b),
        # each resistor with its own series metal
        ratio = n2 / n1
        ptat = BRANCH * n2 * UNIT
        shift = q3 + found["e_ref"] + ratio * (q1 - q2 + found["e_a"] - found["e_b"]) + \
            (r2 / (n2 * UNIT) - r1 / (n1 * UNIT)) * ptat
        print(f"series metal: r1 {r1:.3f} ohm ({r1 / (n1 * UNIT) * 1e6:.0f} ppm of r1), "
              f"r2 {r2:.3f} ohm ({r2 / (n2 * UNIT) * 1e6:.0f} ppm of r2)", file=out)
        print(f"vref shift from the metal alone, estimated at {BRANCH * 1e6:.0f} uA: {shift * 1e6:+.0f} uV", file=out)
    for error in errors:
        print(f"error: {error}", file=out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=os.path.join("build", "gds", "bgr_core.gds"))
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        raise SystemExit(f"{args.gds} is missing: run make layout first")
    start = time.time()
    drawing, rows, found, errors, notes = measure(args.gds)
    report(rows, found, errors, notes)
    print(f"{args.gds}: {len(rows)} paths measured in {time.time() - start:.0f} s", file=sys.stderr)
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
