"""VREF spread from the kit's mismatch coefficients and the blocks' sensitivities.

The kit draws a threshold step for every MOSFET (coefficient/sqrt(W·L)),
IS and BF steps for every PNP (/sqrt(mult)), and a sheet-resistance step for
every res_high_po body (/sqrt(W·L)) and end (/sqrt(W)). Here each draw moves
the model's own terms: the OTA's offset by its simulated sensitivity to each
device, the mirror's ratios by gm/ID, VBE by VT·ΔIS/IS and VT·Δβ/(1+β), and
R1 and R2 unit by unit. Every sample then solves the core's equations again.
"""

import re
from pathlib import Path

import numpy as np

from model import equations
from model.errors import ModelError
from model.netlist import KIT

SAMPLES = 1000
SEED = 20261225
SOURCES = ("ota", "mirror", "pnp", "resistors")


def kit_coefficients(header):
    """sw_mm_* values and the PNP cells' own factors, from the files that the header includes."""
    files = [Path(line.split(None, 1)[1].strip().strip('"'))
             for line in Path(header).read_text().splitlines() if line.lower().startswith(".include")]
    wanted = {path.name: path for path in files}
    for name in ("models_global.spice", "models_bjt.spice"):
        if name not in wanted or not wanted[name].is_file():
            raise ModelError(f"the corner's header includes no readable {name}")
    coefficients = {name: float(value) for name, value in
                    re.findall(r"(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", wanted["models_global.spice"].read_text())}
    for section in re.split(r"\.subckt\s+", wanted["models_bjt.spice"].read_text())[1:]:
        cell = section.split()[0]
        body = section.split(".ends")[0]
        for term in ("bf", "is"):
            found = re.search(rf"mm_{term}\s*=\s*\{{\s*(?:([0-9.]+)\*)?(sw_mm_\w+)", body)
            if found:
                factor = float(found.group(1)) if found.group(1) else 1.0
                coefficients[f"{cell}:{term}"] = factor * coefficient(coefficients, found.group(2))
    return coefficients


def coefficient(coefficients, name):
    if name not in coefficients:
        raise ModelError(f"the kit gives no mismatch coefficient {name}")
    return coefficients[name]


def threshold_sigma(coefficients, device):
    kind = device.model[len(KIT):]
    width, length = float(device.params["w"]), float(device.params["l"])
    return coefficient(coefficients, f"sw_mm_vth0_{KIT}{kind}") / np.sqrt(width * length)


def resistor_sigmas(coefficients, device):
    """Relative sigma of a unit's body and of its ends."""
    width = float(device.model.rsplit("_", 1)[1].replace("p", "."))
    length = float(device.params["l"])
    body = coefficient(coefficients, f"sw_mm_{KIT}res_high_po") / np.sqrt(width * length)
    ends = coefficient(coefficients, f"sw_mm_{KIT}res_generic_po_head") / np.sqrt(width)
    return body, ends


def samples(core, curves, coefficients, ota_devices, ota_sensitivity, celsius, count=SAMPLES, seed=SEED,
            sources=SOURCES):
    """VREF of count mismatch samples at one temperature.

    Only the sources named draw a step; the others' draws are made and scaled
    by zero, so that a source's own samples are the same in every call.

    curves holds the PNP groups (q1, q2, q3) and their β at the operating
    point, the units' ends and bodies for r1 and r2, the mirror's gm/ID and
    the nominal vos, m21 and m31, all at this temperature.
    """
    unknown = set(sources) - set(SOURCES)
    if unknown:
        raise ModelError(f"no mismatch source {', '.join(sorted(unknown))}")
    scale = {source: 1.0 if source in sources else 0.0 for source in SOURCES}
    random = np.random.default_rng(seed)
    vt = float(equations.thermal_voltage(celsius))

    def mirror_steps(devices):
        sigma = np.array([threshold_sigma(coefficients, device) for device in devices]) * scale["mirror"]
        return (random.standard_normal((count, len(devices))) * sigma).mean(axis=1) * curves["gm_id"]

    def pnp_steps(name):
        devices = getattr(core, name)
        model = devices[0].model
        is_sigma = coefficient(coefficients, f"{model}:is") * scale["pnp"]
        bf_sigma = coefficient(coefficients, f"{model}:bf") * scale["pnp"]
        saturation = (random.standard_normal((count, len(devices))) * is_sigma).mean(axis=1)
        gain = (random.standard_normal((count, len(devices))) * bf_sigma).mean(axis=1)
        return -vt * np.log1p(saturation), vt * gain / (1 + curves["beta"][name])

    def chain(units, ends, body):
        body_sigma, ends_sigma = zip(*(resistor_sigmas(coefficients, unit) for unit in units))
        draws_body = random.standard_normal((count, len(units))) * np.array(body_sigma) * scale["resistors"]
        draws_ends = random.standard_normal((count, len(units))) * np.array(ends_sigma) * scale["resistors"]
        return (ends * (1 + draws_ends) + body * (1 + draws_body)).sum(axis=1)

    sigma = np.array([threshold_sigma(coefficients, device) for device in ota_devices]) * scale["ota"]
    vos = curves["vos"] + (random.standard_normal((count, len(ota_devices))) * sigma) @ ota_sensitivity
    step1, step2, step3 = (mirror_steps(getattr(core, name)) for name in ("m1", "m2", "m3"))
    m21 = curves["m21"] * (1 + step2) / (1 + step1)
    m31 = curves["m31"] * (1 + step3) / (1 + step1)
    shifts = [pnp_steps(name) for name in ("q1", "q2", "q3")]
    r1 = chain(core.r1, curves["r1_ends"], curves["r1_body"])
    r2 = chain(core.r2, curves["r2_ends"], curves["r2_body"])

    vref = np.empty(count)
    for sample in range(count):
        groups = [ShiftedPnp(curves[name], shifts[index][0][sample] + shifts[index][1][sample])
                  for index, name in enumerate(("q1", "q2", "q3"))]
        point = equations.operating_point(*groups, r1[sample], r2[sample], vos[sample], m21[sample], m31[sample])
        vref[sample] = point["vref"]
    return vref


class ShiftedPnp:
    """A PNP group whose VBE is moved by a fixed step."""

    def __init__(self, pnp, shift):
        self.pnp, self.shift = pnp, shift
        self.low, self.high = pnp.low, pnp.high

    def vbe(self, current):
        return self.pnp.vbe(current) + self.shift

    def beta(self, current):
        return self.pnp.beta(current)
