"""Datasheet curves of lanrefbias, written to doc/ by `make datasheet`."""

import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measurement import MeasurementError, read_raw, read_sweep, value_at  # noqa: E402

RUNS = Path("build/signoff")
DOC = Path("doc")
CORNERS = {"tt": "tt, 1.8 V", "ss": "ss, 1.62 V, R and C high", "ff": "ff, 1.98 V, R and C low"}
CORNER_TEMPERATURES = {"tt": "27 °C", "ss": "-40 °C", "ff": "125 °C"}
OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]
EXTRACTED = "bgr_core and ota extracted, other blocks schematic"
COMMIT = None


def run_file(bench, corner, name):
    return required(RUNS / f"datasheet_{bench}" / "spec" / bench / corner / name, bench)


def model_file(corner, name):
    return required(RUNS / f"datasheet_model_{corner}" / "spec" / "model" / corner / name, "model")


def required(path, bench):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; the {bench} bench writes it (make datasheet)")
    return path


def figure(title, size=(6.4, 3.6)):
    shape, axis = plt.subplots(figsize=size)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    return shape, axis


def source_commit():
    """The commit that make datasheet ran the benches at, as it wrote it before the first run."""
    text = required(RUNS / "datasheet_commit", "make datasheet").read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}( with uncommitted changes)?", text):
        raise MeasurementError(f"{RUNS / 'datasheet_commit'}: no commit in {text!r}")
    return text


def run_date(folder):
    """Day of the run, from the time its folder was written."""
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing; make datasheet writes it")
    return datetime.fromtimestamp(folder.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")


def save(shape, name, runs):
    """Write the image, stamped with the runs that made it."""
    stamp = f"make datasheet ({', '.join(runs)}), {run_date(RUNS / runs[0])}, commit {COMMIT}"
    shape.text(0.995, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="0.35")
    shape.tight_layout(rect=(0, 0.03, 1, 1))
    shape.savefig(DOC / name, dpi=90)
    plt.close(shape)


def vref_temperature():
    shape, axis = figure(f"VREF over temperature\nlines: {EXTRACTED}; circles: model")
    for corner, label in CORNERS.items():
        sweep = read_sweep(run_file("tc", corner, "tc.txt"), ["temp-sweep", "vref"])
        model = read_sweep(model_file(corner, "model_curve.txt"), ["temp", "vref_model"])
        line, = axis.plot(sweep["temp-sweep"], sweep["vref"] * 1e3, label=label)
        # markers, every 15 C: the model's curve lies within a few µV of the sweep and would hide under it
        axis.plot(model["temp"][::3], model["vref_model"][::3] * 1e3, "o", markerfacecolor="none",
                  color=line.get_color(), label=f"{corner}, model")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("VREF (mV)")
    axis.legend(fontsize=7, ncol=3)
    save(shape, "datasheet_vref_temperature.png", ["datasheet_tc"] + [f"datasheet_model_{corner}" for corner in CORNERS])


def bias_temperature():
    shape, axis = figure(f"bias outputs held at 1.2 V over temperature\n{EXTRACTED}; iout0 to iout3 coincide")
    for color, (corner, label) in zip(("C0", "C1", "C2"), CORNERS.items()):
        sweep = read_sweep(run_file("tc", corner, "tc.txt"), ["temp-sweep"] + OUTPUTS)
        for number, output in enumerate(OUTPUTS):
            axis.plot(sweep["temp-sweep"], sweep[output] * 1e6, color=color, label=label if number == 0 else None)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("iout0 to iout3 (µA)")
    axis.legend(fontsize=7)
    save(shape, "datasheet_bias_temperature.png", ["datasheet_tc"])


def psrr():
    shape, axis = figure(f"supply rejection at vref\n{EXTRACTED}")
    for corner, label in CORNERS.items():
        sweep = read_sweep(run_file("psrr", corner, "psrr.txt"), ["frequency", "gain"])
        if np.any(sweep["gain"] <= 0):
            raise MeasurementError(f"psrr at {corner}: gain is not positive")
        # tt and ff nearly coincide, so ff is dashed to keep tt in sight
        axis.semilogx(sweep["frequency"], -20 * np.log10(sweep["gain"]), "--" if corner == "ff" else "-",
                      label=f"{label}, {CORNER_TEMPERATURES[corner]}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=7)
    save(shape, "datasheet_psrr.png", ["datasheet_psrr"])


def noise():
    plot = read_raw(run_file("noise", "tt", "noise.raw"))
    if "frequency" not in plot or "onoise_spectrum" not in plot:
        raise MeasurementError("noise.raw has no onoise_spectrum")
    density = plot["onoise_spectrum"] * 1e9
    at_10k = value_at(plot["frequency"], density, 10e3)
    model = read_sweep(model_file("tt", "model_noise.txt"), ["frequency", "density"])
    shape, axis = figure(f"VREF noise density at tt, .noise estimates\nsolid: {EXTRACTED}\n"
                         "dashed: model, from the blocks' own densities", size=(6.4, 3.9))
    axis.loglog(plot["frequency"], density, label="whole reference")
    shown = model["frequency"] >= plot["frequency"][0]
    axis.loglog(model["frequency"][shown], model["density"][shown] * 1e9, "--", label="model")
    axis.legend(fontsize=7)
    axis.plot([10e3], [at_10k], "o", color="C3")
    axis.annotate(f"{at_10k:.1f} nV/√Hz at 10 kHz", (10e3, at_10k), xytext=(8, 8), textcoords="offset points", fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/√Hz)")
    save(shape, "datasheet_noise.png", ["datasheet_noise", "datasheet_model_tt"])


def startup():
    wave = read_sweep(run_file("startup", "tt", "startup.txt"), ["time", "v(vdd)", "v(vref)", "iout0"])
    time = wave["time"] * 1e6
    shape, (voltage_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    voltage_axis.set_title(f"start-up from a 10 µs supply ramp at tt\n{EXTRACTED}", fontsize=9)
    voltage_axis.plot(time, wave["v(vdd)"], label="vdd")
    voltage_axis.plot(time, wave["v(vref)"], label="vref")
    voltage_axis.set_ylabel("voltage (V)")
    voltage_axis.legend(fontsize=7)
    current_axis.plot(time, wave["iout0"] * 1e6, color="C2")
    current_axis.set_ylabel("iout0 (µA)")
    current_axis.set_xlabel("time (µs)")
    for axis in (voltage_axis, current_axis):
        axis.grid(True, alpha=0.3)
    save(shape, "datasheet_startup.png", ["datasheet_startup"])


def mismatch_samples():
    # signoff keeps only the sigma in values.csv, so each sample's vref_mv is read
    # from the log of its own run folder (tt_sample_1 to tt_sample_30)
    folders = sorted((RUNS / "datasheet_mismatch" / "spec" / "mismatch").glob("tt_sample_*"))
    if len(folders) != 30:
        raise MeasurementError(f"{len(folders)} mismatch samples at tt under {RUNS / 'datasheet_mismatch'}, not 30")
    values = []
    for folder in folders:
        found = re.findall(r"(?m)^vref_mv = (\S+)$", required(folder / "run.log", "mismatch").read_text())
        if len(found) != 1:
            raise MeasurementError(f"{folder / 'run.log'}: {len(found)} lines of vref_mv, not one")
        values.append(float(found[0]))
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a mismatch sample's vref_mv is not finite")
    return np.array(values)


def vref_histogram():
    model = read_sweep(model_file("tt", "model_samples.txt"), ["vref_mv"])["vref_mv"]
    transistors = mismatch_samples()
    span = min(model.min(), transistors.min()), max(model.max(), transistors.max())
    shape, axis = figure(f"VREF mismatch spread at tt, 27 °C\nbars: model; outline and ticks: {EXTRACTED}")
    axis.hist(model, bins=np.linspace(*span, 41), density=True, alpha=0.5,
              label=f"model, {model.size} samples, σ {model.std(ddof=1):.2f} mV")
    axis.hist(transistors, bins=np.linspace(*span, 13), density=True, histtype="step", linewidth=1.5,
              label=f"transistors, {transistors.size} samples, σ {transistors.std(ddof=1):.2f} mV")
    axis.plot(transistors, np.zeros_like(transistors), "|", color="C1", markersize=10)
    axis.set_xlabel("VREF (mV)")
    axis.set_ylabel("density (1/mV)")
    axis.legend(fontsize=7)
    save(shape, "datasheet_vref_histogram.png", ["datasheet_model_tt", "datasheet_mismatch"])


def main():
    global COMMIT
    try:
        COMMIT = source_commit()
        for plot in (bias_temperature, psrr, noise, startup, vref_temperature, vref_histogram):
            plot()
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
