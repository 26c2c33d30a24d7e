"""Figures of the benches from the sweeps their decks wrote in $SIGNOFF_DIR.

    python3 -m measurement.post tc|bias|psrr|noise
"""

import os
import sys
from pathlib import Path

from measurement import (MeasurementError, box_tc_ppm, line_pct, noise_shares,
                         ratio_at, read_raw, read_sweep, rejection_db, value_at)

OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]


def tc(folder):
    sweep = read_sweep(folder / "tc.txt", ["temp-sweep", "vref"] + OUTPUTS)
    temperature = sweep["temp-sweep"]
    yield "tc_ppm", box_tc_ppm(temperature, sweep["vref"])
    for output in OUTPUTS:
        yield "ptat_ratio", ratio_at(temperature, sweep[output], 125.0, -40.0)


def bias(folder):
    sweep = read_sweep(folder / "bias.txt", ["supply"] + OUTPUTS)
    for output in OUTPUTS:
        yield "line_pct", line_pct(sweep["supply"], sweep[output], 1.8)


def psrr(folder):
    sweep = read_sweep(folder / "psrr.txt", ["frequency", "gain"])
    band = (sweep["frequency"] >= 1.0) & (sweep["frequency"] <= 10e3)
    if band.sum() < 2:
        raise MeasurementError("psrr sweep misses 1 Hz to 10 kHz")
    yield "psrr_db", rejection_db(sweep["gain"][band])


def noise(folder):
    plot = read_raw(folder / "noise.raw")
    if "frequency" not in plot or "onoise_spectrum" not in plot:
        raise MeasurementError("noise plot has no onoise_spectrum")
    at_10k = {name: value_at(plot["frequency"], values, 10e3) for name, values in plot.items()}
    total = at_10k["onoise_spectrum"]
    yield "vn_10k_nv", total * 1e9

    # devices under half a percent are summed, to keep the table short
    thermal_rest = flicker_rest = 0.0
    shares = noise_shares(at_10k, total)
    for device, (thermal, flicker) in sorted(shares.items(), key=lambda item: -sum(item[1])):
        if thermal + flicker >= 0.5:
            label = device_label(device)
            yield f"share_{label}_thermal_pct", thermal
            yield f"share_{label}_flicker_pct", flicker
        else:
            thermal_rest += thermal
            flicker_rest += flicker
    yield "share_rest_thermal_pct", thermal_rest
    yield "share_rest_flicker_pct", flicker_rest


def device_label(device):
    """xcore_xm3a for m.xdut.xcore.xm3a.msky130_fd_pr__pfet_01v8."""
    parts = device.split(".")[1:]
    if parts and parts[0] == "xdut":
        parts = parts[1:]
    if len(parts) > 1 and "sky130_fd_pr__" in parts[-1]:
        parts = parts[:-1]
    return "_".join(parts)


BENCHES = {"tc": tc, "bias": bias, "psrr": psrr, "noise": noise}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = list(BENCHES[argv[1]](Path(folder)))
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
