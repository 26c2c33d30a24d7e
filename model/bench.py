"""The model's command bench: python3 -m model.bench, run by signoff at each corner.

Prints model.vref_err_mv, the largest gap from -40 to 125 C between the
model's VREF and the transistor sweep of the whole reference, then the
model's estimates of the mismatch spread and the 0.1 to 10 Hz noise.
"""

import os
import sys
from pathlib import Path

import numpy as np

from model import equations, mismatch
from model.blocks import TEMPERATURES, Simulator
from model.errors import ModelError
from model.netlist import core_devices, flatten, read_subcircuits, unit_types

PASSES = 4  # at most; tt and ff settle on the second pass
CONVERGED = 10e-6
LOW_BAND = (0.1, 10.0)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


class Model:
    def __init__(self, simulator, core):
        self.simulator = simulator
        self.core = core
        self.temperatures = simulator.temperatures

        # pnp groups, each simulated at a grid of currents
        tables = {}
        self.pnps = {}
        for name in ("q1", "q2", "q3"):
            devices = getattr(core, name)
            key = (devices[0].model, len(devices))
            if any(device.model != key[0] for device in devices):
                raise ModelError(f"{name} mixes PNP cells")
            if key not in tables:
                tables[key] = simulator.pnp_table(*key)
            table = tables[key]
            self.pnps[name] = [equations.Pnp(table["currents"], table["vbe"][index], table["base"][index])
                               for index in range(len(self.temperatures))]

        # resistor chains from simulated units
        units = {}
        self.resistors = {}
        for name in ("r1", "r2", "rd1", "rd2"):
            ends = body = 0.0
            for (model, length), count in unit_types(getattr(core, name)).items():
                if (model, length) not in units:
                    table = simulator.resistor_table(model, length)
                    units[model, length] = equations.resistor_parts(table["unit"], table["double"])
                ends = ends + count * units[model, length][0]
                body = body + count * units[model, length][1]
            self.resistors[name] = ends + body
        self.unit_parts = units

        count = len(self.temperatures)
        self.vos = np.zeros(count)
        self.m21 = np.ones(count)
        self.m31 = np.ones(count)
        self.mirror = None
        self.solve()

    def solve(self):
        self.points = []
        for index, temperature in enumerate(self.temperatures):
            point = equations.operating_point(
                self.pnps["q1"][index], self.pnps["q2"][index], self.pnps["q3"][index],
                self.resistors["r1"][index], self.resistors["r2"][index],
                self.vos[index], self.m21[index], self.m31[index])
            point["d1"] = point["va"] + point["i1"] * self.resistors["rd1"][index]
            point["d2"] = point["vb"] + point["i2"] * self.resistors["rd2"][index]
            if self.mirror is not None:
                point["vg"] = self.mirror["vg"][index]
            self.points.append(point)
        return np.array([point["vref"] for point in self.points])

    def index(self, temperature):
        """Position of the model's temperature nearest to temperature."""
        return int(np.argmin(np.abs(self.temperatures - temperature)))

    def state(self, temperature):
        return self.points[self.index(temperature)]

    def iterate(self):
        """Mirror and OTA at the model's own operating point, until VREF stops moving."""
        vref = np.array([point["vref"] for point in self.points])
        for _ in range(PASSES):
            self.mirror = self.simulator.mirror(self.core, self.state)
            self.m21, self.m31 = self.mirror["m21"], self.mirror["m31"]
            for point, vg in zip(self.points, self.mirror["vg"]):
                point["vg"] = vg
            self.vos = self.simulator.ota_offset(self.state)["vos"]
            previous, vref = vref, self.solve()
            change = float(np.max(np.abs(vref - previous)))
            if change <= CONVERGED:
                return vref
        raise ModelError(f"VREF still moved {change * 1e6:.1f} uV on pass {PASSES}")

    def corner_index(self):
        return self.index(self.simulator.temperature)


def estimates(model, ota_devices):
    """Mismatch spread and low-frequency noise at the corner's temperature."""
    simulator, core = model.simulator, model.core
    index = model.corner_index()
    celsius = model.temperatures[index]
    point = model.points[index]
    pnps = {name: model.pnps[name][index] for name in ("q1", "q2", "q3")}

    ota = simulator.ota_noise_and_sensitivity(point, model.vos[index], ota_devices)
    legs = simulator.core_noise(core, point)

    # mismatch
    curves = {**pnps, "vos": model.vos[index], "m21": model.m21[index], "m31": model.m31[index],
              "gm_id": model.mirror["gm_id"][index],
              "beta": {name: pnps[name].beta(point[current]) for name, current in
                       (("q1", "i1"), ("q2", "i2"), ("q3", "i3"))}}
    for name in ("r1", "r2"):
        chain = getattr(core, name)
        parts = [model.unit_parts[device.model, float(device.params.get("l", "1"))] for device in chain]
        curves[f"{name}_ends"] = np.array([part[0][index] for part in parts])
        curves[f"{name}_body"] = np.array([part[1][index] for part in parts])
    coefficients = mismatch.kit_coefficients(simulator.header)
    samples = mismatch.samples(core, curves, coefficients, ota_devices, ota["sensitivity"], celsius)
    shares = {source: np.std(mismatch.samples(core, curves, coefficients, ota_devices, ota["sensitivity"], celsius,
                                              sources=[source]), ddof=1)
              for source in mismatch.SOURCES}

    # noise
    frequency = ota["frequency"]
    densities = {"ota": ota["density"]}
    for name, spectrum in legs.items():
        if spectrum.shape[0] != frequency.size or not np.allclose(spectrum[:, 0], frequency):
            raise ModelError(f"core_noise: {name} has other frequencies than the OTA")
        densities[name] = spectrum[:, 1]
    r1 = model.resistors["r1"][index]
    r2 = model.resistors["r2"][index]
    gains = equations.noise_gains(r1, r2, pnps["q1"].resistance(point["i1"]), pnps["q2"].resistance(point["i2"]),
                                  pnps["q3"].resistance(point["i3"]))
    density = equations.vref_noise_density(densities, gains)
    rms, peak = equations.band_noise(frequency, density, *LOW_BAND)
    return {"samples": samples, "shares": shares, "frequency": frequency, "density": density, "rms": rms, "peak": peak,
            "ota_sensitivity": ota["sensitivity"]}


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    simulator = Simulator(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                          settings["SIGNOFF_VDD"], settings["SIGNOFF_TEMP"])
    core = core_devices(simulator.netlist)
    ota_devices = flatten(read_subcircuits(simulator.netlist), "ota")

    model = Model(simulator, core)
    vref = model.iterate()
    sweep = simulator.reference_sweep()
    on_grid = np.array([model.index(temperature) for temperature in TEMPERATURES])
    if not np.allclose(model.temperatures[on_grid], TEMPERATURES):
        raise ModelError("the model misses a temperature of the sweep")
    gap = equations.largest_gap(vref[on_grid], sweep["vref"])

    with open(folder / "model_curve.txt", "w") as curve:
        curve.write("temp vref_model vref_sweep\n")
        for temperature, model_value, sweep_value in zip(TEMPERATURES, vref[on_grid], sweep["vref"]):
            curve.write(f"{temperature:g} {model_value:.9f} {sweep_value:.9f}\n")

    index = model.corner_index()
    point = model.points[index]
    terms = equations.pnp_terms(model.pnps["q1"][index], model.pnps["q2"][index], len(core.q2),
                                point["i1"], point["i2"], model.temperatures[index])
    print(f"vref_err_mv = {gap * 1e3:.4f}")
    print(f"vref_model_v = {point['vref']:.6f}")
    print(f"core_current_ua = {point['i2'] * 1e6:.4f}")
    print(f"dvbe_ideal_mv = {terms['ideal'] * 1e3:.4f}")
    print(f"dvbe_base_mv = {terms['base'] * 1e3:.4f}")
    print(f"dvbe_series_mv = {terms['rest'] * 1e3:.4f}")
    print(f"ota_offset_uv = {model.vos[index] * 1e6:.3f}")
    print(f"mirror_i3_i2_ppm = {(model.m31[index] / model.m21[index] - 1) * 1e6:.1f}")

    result = estimates(model, ota_devices)
    with open(folder / "model_samples.txt", "w") as table:
        table.write("vref_mv\n")
        table.writelines(f"{value * 1e3:.6f}\n" for value in result["samples"])
    with open(folder / "model_noise.txt", "w") as table:
        table.write("frequency density\n")
        table.writelines(f"{f:.6g} {d:.6g}\n" for f, d in zip(result["frequency"], result["density"]))
    print("model estimates: mismatch from the kit's coefficients and block sensitivities, "
          f"noise from the blocks' .noise estimates, at {model.temperatures[index]:g} C")
    print(f"estimate_vref_sigma_mv = {np.std(result['samples'], ddof=1) * 1e3:.4f}")
    for source, sigma in result["shares"].items():
        print(f"estimate_vref_sigma_{source}_mv = {sigma * 1e3:.4f}")
    print(f"estimate_noise_10k_nv = {np.interp(np.log(10e3), np.log(result['frequency']), result['density']) * 1e9:.2f}")
    print(f"estimate_noise_lf_uvrms = {result['rms'] * 1e6:.4f}")
    print(f"estimate_noise_lf_uvpp = {result['peak'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
