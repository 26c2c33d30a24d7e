"""Block simulations that give the model its parameters.

Each block runs alone in its own ngspice deck, at the corner that signoff
sets, with the corner's models from $SIGNOFF_HEADER and the blocks from
$SIGNOFF_NETLIST. Decks print the lines that matter as "row" lines, and
every reader checks that each expected row came back whole.
"""

import subprocess
from pathlib import Path

import numpy as np

from measurement import MeasurementError, finite_row, read_sweep
from model.errors import ModelError
from model.netlist import KIT

TEMPERATURES = np.arange(-40.0, 125.1, 5.0)
PNP_CURRENTS = np.geomspace(1e-6, 40e-6, 17)
NOISE_BAND = (0.01, 100e3)
PROBE_CURRENT = 1e-6
SENSITIVITY_STEP = 1e-3
NGSPICE_MINUTES = 10


class Simulator:
    def __init__(self, folder, header, netlist, vdd, temperature, root="."):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = float(vdd)
        self.temperature = float(temperature)
        self.root = Path(root).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: missing")
        self.temperatures = np.unique(np.append(TEMPERATURES, self.temperature))

    def run(self, name, body, control, netlist=True):
        """Run one deck and return the fields of its row lines."""
        includes = [f".include {self.header}"]
        if netlist:
            includes.append(f".include {self.netlist}")
        deck = "\n".join([f"lanrefbias model block {name}", *includes, body,
                          ".control", "set num_threads=1", control, ".endc", ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        for line in log.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "singular matrix" in lowered or "timestep too small" in lowered:
                raise ModelError(f"{name}: {line.strip()}")
        return [line.split()[1:] for line in log.splitlines() if line.startswith("row ")]

    def read_rows(self, name, rows, count, width):
        if len(rows) != count:
            raise ModelError(f"{name}: {len(rows)} rows came back, {count} expected")
        try:
            return np.array([finite_row(fields, width, f"{name}: row {' '.join(fields)}") for fields in rows])
        except MeasurementError as error:
            raise ModelError(str(error)) from None

    def temperature_loop(self, lines):
        """Control lines run once at every temperature of the sweep."""
        control = []
        for temperature in self.temperatures:
            control.append(f"option temp={temperature:g}")
            control += lines(temperature)
        return "\n".join(control)

    # pnp units at a grid of emitter currents
    def pnp_table(self, model, units):
        body = []
        for index, current in enumerate(PNP_CURRENTS):
            body.append(f"ie{index} 0 e{index} dc {current:.6e}")
            body.append(f"vb{index} b{index} 0 0")
            body += [f"xq{index}_{unit} 0 b{index} e{index} {model}" for unit in range(units)]
        fields = " ".join(f"$&v(e{index}) $&i(vb{index})" for index in range(len(PNP_CURRENTS)))
        control = self.temperature_loop(lambda temperature: ["op", f"echo \"row {temperature:g} {fields}\""])
        name = f"pnp_{model[len(KIT):]}_{units}"
        table = self.read_rows(name, self.run(name, "\n".join(body), control, netlist=False),
                               len(self.temperatures), 1 + 2 * len(PNP_CURRENTS))
        return {"currents": PNP_CURRENTS, "vbe": table[:, 1::2], "base": np.abs(table[:, 2::2])}

    # resistor units at their length and at twice it, for head and body
    def resistor_table(self, model, length):
        body = [f"ia 0 a dc {PROBE_CURRENT:g}", f"xa a 0 0 {model} l={length:g}",
                f"ib 0 b dc {PROBE_CURRENT:g}", f"xb b 0 0 {model} l={2 * length:g}"]
        control = self.temperature_loop(lambda temperature: ["op", f"echo \"row {temperature:g} $&v(a) $&v(b)\""])
        name = f"resistor_{model[len(KIT):]}_{length:g}"
        table = self.read_rows(name, self.run(name, "\n".join(body), control, netlist=False),
                               len(self.temperatures), 3)
        return {"unit": table[:, 1] / PROBE_CURRENT, "double": table[:, 2] / PROBE_CURRENT}

    # mirror devices at their drain voltages, gate from a diode copy of m1
    def mirror(self, core, point):
        body = [f"vdd vdd 0 {self.vdd:g}", "iref g 0 dc 10u",
                "vd1 d1 0 0", "vd2 d2 0 0", "vd3 d3 0 0",
                "vs1 vdd s1 0", "vs2 vdd s2 0", "vs3 vdd s3 0"]
        for group, source, drain in (("r", "vdd", "g"), ("m1", "s1", "d1"), ("m2", "s2", "d2"), ("m3", "s3", "d3")):
            devices = core.m1 if group == "r" else getattr(core, group)
            body += [device.line(f"x{group}_{index}", [drain, "g", source, "vdd"])
                     for index, device in enumerate(devices)]
        gm = f"@m.xm1_0.m{core.m1[0].model}[gm]"

        def lines(temperature):
            state = point(temperature)
            return [f"alter iref dc={state['i1']:.9e}", f"alter vd1 dc={state['d1']:.9f}",
                    f"alter vd2 dc={state['d2']:.9f}", f"alter vd3 dc={state['vref']:.9f}", "op",
                    f"let gm1 = {gm}*{len(core.m1)}",
                    f"echo \"row {temperature:g} $&i(vs1) $&i(vs2) $&i(vs3) $&v(g) $&gm1\""]

        rows = self.run("mirror", "\n".join(body), self.temperature_loop(lines))
        table = self.read_rows("mirror", rows, len(self.temperatures), 6)
        return {"m21": table[:, 2] / table[:, 1], "m31": table[:, 3] / table[:, 1],
                "vg": table[:, 4], "gm_id": table[:, 5] / table[:, 1]}

    def ota_bench(self):
        return "\n".join([
            f"vdd vdd 0 {self.vdd:g}",
            "xreference vdd 0 vdd pg na iota isu iout0 iout1 iout2 iout3 ptat_ref",
            "xreference_start vdd 0 vdd pg startup_ref",
            *[f"vhold{index} iout{index} 0 1.2" for index in range(4)],
            "visu isu 0 0.6",
            "xota vdd 0 inp inn out iota ota",
            "vinn inn 0 0.6",
        ])

    # the servo drives inp - inn with target - out at unity gain, which bounds its correction
    # by the output's swing; at gain 1e3 the operating point at ss and -40 C found no solution
    SERVO = ["ediff inp inn servo 0 1", "eservo servo 0 target out 1", "vtarget target 0 0.6"]

    # ota offset, its output servoed to the mirror's gate voltage
    def ota_offset(self, point):
        body = "\n".join([self.ota_bench(), *self.SERVO])

        def lines(temperature):
            state = point(temperature)
            return [f"alter vinn dc={state['va']:.9f}", f"alter vtarget dc={state['vg']:.9f}", "op",
                    "let offset = v(inp) - v(inn)",
                    f"echo \"row {temperature:g} $&offset $&v(out) $&i(visu)\""]

        rows = self.run("ota_offset", body, self.temperature_loop(lines))
        table = self.read_rows("ota_offset", rows, len(self.temperatures), 4)
        error = np.abs(table[:, 2] - np.array([point(t)["vg"] for t in self.temperatures]))
        if error.max() > 1e-3:
            raise ModelError(f"ota_offset: the servo left out {error.max() * 1e3:.2f} mV from its target")
        return {"vos": table[:, 1]}

    # ota input noise and the offset of each device's threshold, at the corner
    def ota_noise_and_sensitivity(self, state, vos, devices):
        body = "\n".join([self.ota_bench(), "vdiff inp inn dc 0 ac 1"])
        control = [f"option temp={self.temperature:g}", f"alter vinn dc={state['va']:.9f}",
                   f"alter vdiff dc={vos:.9e}", "op",
                   f"echo \"row out $&v(out)\"",
                   f"noise v(out) vdiff dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}", "setplot noise1",
                   "set wr_singlescale", "set wr_vecnames", "wrdata ota_noise.txt inoise_spectrum"]
        rows = self.run("ota_noise", body, "\n".join(control))
        out = [fields for fields in rows if fields[0] == "out"]
        if len(out) != 1:
            raise ModelError("ota_noise: no operating point")
        if abs(float(out[0][1]) - state["vg"]) > 20e-3:
            raise ModelError(f"ota_noise: out sits at {float(out[0][1]):.4f} V, not near the gate's {state['vg']:.4f} V")
        spectrum = self.spectrum("ota_noise.txt", "inoise_spectrum")

        # threshold steps, one device of each group of parallel fingers at a time, output
        # servoed as for the offset; a finger's step moves the offset as any of its twins' does
        groups = finger_groups(devices)
        body = "\n".join([self.ota_bench(), *self.SERVO])
        control = [f"option temp={self.temperature:g}", f"alter vinn dc={state['va']:.9f}",
                   f"alter vtarget dc={state['vg']:.9f}", "op", "let base = v(inp) - v(inn)",
                   "echo \"row base $&base\""]
        for index, members in enumerate(groups):
            device = devices[members[0]]
            parameter = f"@m.xota.{device.name.lower()}.m{device.model}[delvto]"
            # the threshold is kept in shell variables: a vector lives only in the plot of the op before it
            control += [f"let dvt = {parameter}", "set dvt_base = $&dvt",
                        f"let dvt_step = dvt + {SENSITIVITY_STEP:g}", "set dvt_step = $&dvt_step",
                        f"alter {parameter} = $dvt_step", "op", "let offset = v(inp) - v(inn)",
                        f"echo \"row group {index} $&offset\"", f"alter {parameter} = $dvt_base"]
        control += ["op", "let offset = v(inp) - v(inn)", "echo \"row after $&offset\""]
        rows = self.run("ota_sensitivity", body, "\n".join(control))
        base = [fields for fields in rows if fields[0] == "base"]
        after = [fields for fields in rows if fields[0] == "after"]
        if len(base) != 1 or len(after) != 1 or abs(float(after[0][1]) - float(base[0][1])) > 1e-7:
            raise ModelError("ota_sensitivity: the offset did not come back to its base after the steps")
        steps = [fields[2:] for fields in rows if fields[0] == "group"]
        offsets = self.read_rows("ota_sensitivity", steps, len(groups), 1)[:, 0]
        sensitivity = np.empty(len(devices))
        for members, offset in zip(groups, offsets):
            sensitivity[members] = (offset - float(base[0][1])) / SENSITIVITY_STEP
        return {"frequency": spectrum[:, 0], "density": spectrum[:, 1], "sensitivity": sensitivity}

    def sweep(self, name, columns):
        """The named columns of a wrdata file that a deck wrote in the run folder."""
        try:
            return read_sweep(self.folder / name, columns)
        except MeasurementError as error:
            raise ModelError(str(error)) from None

    def spectrum(self, name, column):
        sweep = self.sweep(name, ["frequency", column])
        return np.column_stack([sweep["frequency"], sweep[column]])

    # voltage noise of each leg at its current, and the mirror's drain current noise
    def core_noise(self, core, state):
        legs = {
            "va": [f"ia 0 va dc {state['i1']:.9e} ac 1"] + [f"xq1_{i} 0 0 va {d.model}" for i, d in enumerate(core.q1)],
            "vb": [f"ib 0 vb dc {state['i2']:.9e} ac 1"]
                  + chain_lines("r1", core.r1, "vb", "e2")
                  + [f"xq2_{i} 0 0 e2 {d.model}" for i, d in enumerate(core.q2)],
            "vref": [f"ic 0 vref dc {state['i3']:.9e} ac 1"]
                    + chain_lines("r2", core.r2, "vref", "e3")
                    + [f"xq3_{i} 0 0 e3 {d.model}" for i, d in enumerate(core.q3)],
        }
        mirror = [f"vdd vdd 0 {self.vdd:g}", f"vg g 0 dc {state['vg']:.9f} ac 1"]
        for group, drain in (("m1", "d1"), ("m2", "d2"), ("m3", "vref")):
            mirror += [f"vd_{group} n_{group} 0 {state[drain]:.9f}", f"vs_{group} x_{group} n_{group} 0",
                       f"h_{group} i_{group} 0 vs_{group} 1"]
            mirror += [device.line(f"x{group}_{index}", [f"x_{group}", "g", "vdd", "vdd"])
                       for index, device in enumerate(getattr(core, group))]
        outputs = {**{leg: ("v(" + leg + ")", "i" + {"va": "a", "vb": "b", "vref": "c"}[leg]) for leg in legs},
                   **{group: (f"v(i_{group})", "vg") for group in ("m1", "m2", "m3")}}
        body = "\n".join([line for leg in legs.values() for line in leg] + mirror)
        control = [f"option temp={self.temperature:g}", "op"]
        for run, (name, (output, source)) in enumerate(outputs.items()):
            control += [f"noise {output} {source} dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                        f"setplot noise{2 * run + 1}", "set wr_singlescale", "set wr_vecnames",
                        f"wrdata noise_{name}.txt onoise_spectrum", "setplot op1"]
        self.run("core_noise", body, "\n".join(control), netlist=False)
        return {name: self.spectrum(f"noise_{name}.txt", "onoise_spectrum") for name in outputs}

    # the whole reference over temperature, as the tc bench runs it
    def reference_sweep(self):
        fixture = (self.root / "benches" / "fixture.sp").read_text().splitlines()
        loads = [line for line in fixture if not line.lower().startswith(".include")]
        body = "\n".join([f".include {self.root / 'spice' / 'lanrefbias.sp'}", *loads,
                          f"vsupply supply 0 {self.vdd:g}", "vhref href 0 1.2",
                          "xdut vdd 0 en vref iout0 iout1 iout2 iout3 lanrefbias"])
        control = "\n".join([
            f"dc temp {TEMPERATURES[0]:g} {TEMPERATURES[-1]:g} 5",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata reference.txt v(vref)"])
        self.run("reference", body, control)
        sweep = self.sweep("reference.txt", ["temp-sweep", "v(vref)"])
        if sweep["temp-sweep"].shape != TEMPERATURES.shape or not np.allclose(sweep["temp-sweep"], TEMPERATURES):
            raise ModelError("reference: the sweep's temperatures are not the model's")
        return {"vref": sweep["v(vref)"]}


def finger_groups(devices):
    """Indices of devices that are fingers of one transistor: same model, nets and size.

    Drain and source areas are left out of the key: the end fingers of a row differ there.
    """
    groups = {}
    for index, device in enumerate(devices):
        size = tuple(device.params.get(key, "").lower() for key in ("w", "l", "nf", "m", "mult"))
        key = (device.model, tuple(device.nodes), size)
        groups.setdefault(key, []).append(index)
    return list(groups.values())


def chain_lines(prefix, units, start, end):
    """A copy of a resistor chain between two nets, body on ground."""
    lines = []
    for index, device in enumerate(units):
        first = start if index == 0 else f"{prefix}_{index}"
        second = end if index == len(units) - 1 else f"{prefix}_{index + 1}"
        lines.append(device.line(f"x{prefix}_{index}", [first, second, "0"]))
    return lines
