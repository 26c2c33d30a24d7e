"""Post-processing of the lanrefbias benches.

The decks write their sweeps with ngspice's wrdata (wr_singlescale and
wr_vecnames set), one header line of vector names and one row per point.
Every function raises MeasurementError rather than return a figure it could
not compute, so that a bench whose sweep is missing or garbled fails.
"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_sweep(path, columns):
    """Return {name: array} for the named columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no sweep written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no points")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    table = np.array([finite_row(fields, len(header), f"{path}:{number}")
                      for number, fields in enumerate(lines[1:], start=2)])
    return {name: table[:, header.index(name)] for name in columns}


def finite_row(fields, width, where):
    """The fields of one row as finite numbers, width of them."""
    if len(fields) != width:
        raise MeasurementError(f"{where}: {len(fields)} fields, {width} expected")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"{where}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{where}: not finite")
    return values


def worst(values, sense):
    """The worst of values: the least for sense 'min', the largest for 'max'."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick from")
    if sense == "min":
        return float(values.min())
    if sense == "max":
        return float(values.max())
    raise ValueError(f"unknown sense {sense!r}")


def value_at(x, y, point):
    """y at x = point by linear interpolation; point must lie inside the sweep."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x.size < 2 or point < x[0] - 1e-9 or point > x[-1] + 1e-9:
        raise MeasurementError(f"{point} lies outside the sweep")
    return float(np.interp(point, x, y))


def box_tc_ppm(temperature, voltage, span=(-40.0, 125.0), nominal=27.0):
    """Box-method coefficient over span, referred to the value at nominal."""
    temperature = np.asarray(temperature, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    low, high = span
    if temperature.min() > low + 1e-9 or temperature.max() < high - 1e-9:
        raise MeasurementError(f"sweep does not reach {low} and {high} C")
    inside = (temperature >= low - 1e-9) & (temperature <= high + 1e-9)
    reference = value_at(temperature, voltage, nominal)
    if reference <= 0:
        raise MeasurementError("reference value is not positive")
    spread = worst(voltage[inside], "max") - worst(voltage[inside], "min")
    return spread / (reference * (high - low)) * 1e6


def ratio_at(x, y, numerator, denominator):
    """y(numerator)/y(denominator), both read from the sweep."""
    bottom = value_at(x, y, denominator)
    if bottom == 0:
        raise MeasurementError("zero denominator")
    return value_at(x, y, numerator) / bottom


def line_pct(supply, current, nominal):
    """Change of current over the supply sweep, in percent of its value at nominal."""
    reference = value_at(supply, current, nominal)
    if reference == 0:
        raise MeasurementError("zero current at nominal supply")
    return (worst(current, "max") - worst(current, "min")) / abs(reference) * 100


def rejection_db(magnitude):
    """Worst supply rejection in dB from the gain |vref/vdd| over a band."""
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise MeasurementError("gain is not positive")
    return worst(-20 * np.log10(magnitude), "min")


def noise_shares(contributions, total):
    """Share of the total noise power of each device, split into thermal and flicker.

    contributions maps the names of ngspice's noise1 plot to densities in
    V/sqrt(Hz) at one frequency: onoiseSDEVICE, the device's sum, and
    onoiseSDEVICESSOURCE for each of its generators, where S is "_" or "."
    (ngspice uses both). Returns {DEVICE: (thermal, flicker)} in percent of
    total squared; every source other than 1overf counts as thermal, shot
    noise included.
    """
    if not total > 0:
        raise MeasurementError("total noise is not positive")
    densities = {name[len("onoise") + 1:]: density for name, density in contributions.items()
                 if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"}
    shares = {}
    for body, density in densities.items():
        cut = max(body.rfind("_"), body.rfind("."))
        device, source = body[:cut], body[cut + 1:]
        if device not in densities:
            continue
        power = density**2 / total**2 * 100
        thermal, flicker = shares.get(device, (0.0, 0.0))
        if source == "1overf":
            flicker += power
        else:
            thermal += power
        shares[device] = (thermal, flicker)
    if not shares:
        raise MeasurementError("no device contributions found")
    return shares


def read_raw(path):
    """Return {name: array} from an ASCII rawfile of one real plot (ngspice write)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no rawfile written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ASCII rawfile") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise MeasurementError(f"{path}: complex plot")
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(fields)} values for {points} points of {count} vectors")
    try:
        table = np.array([float(field) for field in fields]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasurementError(f"{path}: not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: not finite")
    return {name: table[:, index] for index, name in enumerate(names)}
