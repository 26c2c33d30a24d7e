"""The bandgap core's devices, read from the netlist that a bench simulates.

The model takes its unit counts and device sizes from the netlist, drawn or
schematic, so that a slip in the circuit moves the model with it.
"""

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from model.errors import ModelError

KIT = "sky130_fd_pr__"
TERMINALS = {"pfet": 4, "nfet": 4, "res_": 3, "pnp_": 3, "npn_": 3, "cap_": 2}


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict = field(default_factory=dict)

    def line(self, name, nodes):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{name} {' '.join(nodes)} {self.model} {values}".rstrip()


@dataclass
class Core:
    """bgr_core's devices, grouped by their place in the circuit."""
    m1: list
    m2: list
    m3: list
    q1: list
    q2: list
    q3: list
    r1: list
    r2: list
    rd1: list
    rd2: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(path):
    """{name: (ports, [instance tokens])} of every .subckt in the file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no netlist")
    subcircuits = {}
    current = None
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            subcircuits[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            subcircuits[current][1].append(tokens)
    return subcircuits


def flatten(subcircuits, top):
    """Kit devices of subcircuit top, with nets named as in top."""
    if top not in subcircuits:
        raise ModelError(f"the netlist has no subcircuit {top}")
    devices = []

    def expand(name, nets, prefix):
        for tokens in subcircuits[name][1]:
            instance = tokens[0]
            cell = next((token for token in tokens[1:] if token in subcircuits or token.startswith(KIT)), None)
            if cell is None:
                raise ModelError(f"{name}: {instance} names no known cell")
            index = tokens.index(cell)
            nodes = [nets.get(node, f"{prefix}{node}") for node in tokens[1:index]]
            params = dict(token.split("=", 1) for token in tokens[index + 1:] if "=" in token)
            if cell.startswith(KIT):
                kind = cell[len(KIT):]
                count = next((number for key, number in TERMINALS.items() if kind.startswith(key)), None)
                if count is None or len(nodes) != count:
                    raise ModelError(f"{name}: {instance} has {len(nodes)} terminals for {cell}")
                devices.append(Device(prefix + instance, cell, nodes, params))
            else:
                ports = subcircuits[cell][0]
                if len(ports) != len(nodes):
                    raise ModelError(f"{name}: {instance} gives {len(nodes)} nets to {cell}'s {len(ports)} ports")
                expand(cell, dict(zip(ports, nodes)), f"{prefix}{instance}.")

    ports = subcircuits[top][0]
    expand(top, {port: port for port in ports}, "")
    return devices


def chain(resistors, start, end):
    """The resistor units in series from net start to net end."""
    by_net = defaultdict(list)
    for device in resistors:
        first, second = device.nodes[:2]
        if first != second:
            by_net[first].append(device)
            by_net[second].append(device)

    paths = []
    for device in by_net[start]:
        units, net = [device], start
        while True:
            first, second = units[-1].nodes[:2]
            net = second if first == net else first
            if net == end or len(by_net[net]) != 2:
                break
            units.append(next(other for other in by_net[net] if other is not units[-1]))
        if net == end:
            paths.append(units)
    if len(paths) != 1:
        raise ModelError(f"{len(paths)} resistor chains run from {start} to {end}")
    return paths[0]


def core_devices(path, cell="bgr_core"):
    """bgr_core's mirror, PNPs and resistor chains from the netlist file."""
    devices = flatten(read_subcircuits(path), cell)
    pfets = [device for device in devices if device.model == KIT + "pfet_01v8"]
    pnps = [device for device in devices if device.model.startswith(KIT + "pnp_")]
    resistors = [device for device in devices if device.model.startswith(KIT + "res_")]

    def mirror(drain):
        found = [device for device in pfets if device.nodes[1] == "vg" and sorted(device.nodes[0:3:2]) == sorted([drain, "vdd"])]
        if not found:
            raise ModelError(f"no mirror device from vdd to {drain}")
        return found

    def emitters(net):
        found = [device for device in pnps if device.nodes[2] == net]
        if not found:
            raise ModelError(f"no PNP with its emitter on {net}")
        return found

    return Core(
        m1=mirror("d1"), m2=mirror("d2"), m3=mirror("vref"),
        q1=emitters("va"), q2=emitters("e2"), q3=emitters("e3"),
        r1=chain(resistors, "vb", "e2"), r2=chain(resistors, "vref", "e3"),
        rd1=chain(resistors, "d1", "va"), rd2=chain(resistors, "d2", "vb"),
    )


def unit_types(units):
    """{(model, length): count} of a resistor chain."""
    counts = defaultdict(int)
    for device in units:
        counts[(device.model, float(device.params.get("l", "1")))] += 1
    return dict(counts)
