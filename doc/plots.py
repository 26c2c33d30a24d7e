"""Datasheet curves from the tc bench's sweeps: VREF and iout0 over temperature.

Run by `make plots` after `signoff sim` of the tc bench at tt, ss and ff.
Writes doc/vref_temperature.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measurement import read_sweep  # noqa: E402

RUNS = Path("build/signoff")
CORNERS = {"tt": "tt, 1.8 V", "ss": "ss, 1.62 V", "ff": "ff, 1.98 V"}


def main():
    figure, (voltage_axis, current_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner, label in CORNERS.items():
        sweep = read_sweep(RUNS / f"plots_{corner}" / "spec" / "tc" / corner / "tc.txt", ["temp-sweep", "vref", "iout0"])
        voltage_axis.plot(sweep["temp-sweep"], sweep["vref"] * 1e3, label=label)
        current_axis.plot(sweep["temp-sweep"], sweep["iout0"] * 1e6, label=label)
    voltage_axis.set_xlabel("temperature (°C)")
    voltage_axis.set_ylabel("VREF (mV)")
    current_axis.set_xlabel("temperature (°C)")
    current_axis.set_ylabel("iout0 held at 1.2 V (µA)")
    for axis in (voltage_axis, current_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("lanrefbias with bgr_core and ota extracted from their layout, tc bench", fontsize=10)
    figure.tight_layout()
    figure.savefig("doc/vref_temperature.png", dpi=90)


if __name__ == "__main__":
    main()
