import math
from pathlib import Path

import numpy as np
import pytest

from measurement import (MeasurementError, box_tc_ppm, line_pct, noise_shares,
                         ratio_at, read_raw, read_sweep, rejection_db, worst)

CASES = Path(__file__).parent / "cases"


# box method
def test_box_tc_of_a_parabola():
    temperature = np.arange(-40.0, 125.1, 0.5)
    curvature = 1e-6
    voltage = 1.2 - curvature * (temperature - 42.5) ** 2
    at_27 = 1.2 - curvature * 15.5**2
    expected = curvature * 82.5**2 / (at_27 * 165) * 1e6
    assert box_tc_ppm(temperature, voltage) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(34.38, abs=0.01)


def test_box_tc_ignores_sweep_order():
    temperature = np.arange(125.0, -40.1, -5.0)
    voltage = 1.2 + 1e-5 * temperature
    expected = 1e-5 * 165 / ((1.2 + 27e-5) * 165) * 1e6
    assert box_tc_ppm(temperature, voltage) == pytest.approx(expected, rel=1e-9)


def test_box_tc_needs_the_whole_range():
    temperature = np.arange(-40.0, 100.1, 5.0)
    with pytest.raises(MeasurementError):
        box_tc_ppm(temperature, np.full(temperature.shape, 1.2))


# worst picks
@pytest.mark.parametrize("values", [[48.0, 61.0, 55.0], [55.0, 61.0, 48.0]])
def test_worst_least(values):
    assert worst(values, "min") == 48.0


@pytest.mark.parametrize("values", [[0.4, 2.9, 1.1], [1.1, 2.9, 0.4]])
def test_worst_largest(values):
    assert worst(values, "max") == 2.9


def test_worst_refuses_nan_and_empty():
    with pytest.raises(MeasurementError):
        worst([1.0, math.nan], "min")
    with pytest.raises(MeasurementError):
        worst([], "max")


@pytest.mark.parametrize("gains", [[1e-3, 1e-2, 3e-3], [3e-3, 1e-2, 1e-3]])
def test_rejection_takes_the_largest_gain(gains):
    assert rejection_db(gains) == pytest.approx(40.0)


@pytest.mark.parametrize("supply, currents", [([1.62, 1.8, 1.98], [10.0, 10.2, 9.9]),
                                              ([1.98, 1.8, 1.62], [9.9, 10.2, 10.0])])
def test_line_change_against_nominal(supply, currents):
    assert line_pct(supply, currents, 1.8) == pytest.approx(0.3 / 10.2 * 100)


def test_ptat_ratio_reads_the_ends():
    temperature = [-40.0, 27.0, 125.0]
    assert ratio_at(temperature, [7.0, 9.0, 11.2], 125.0, -40.0) == pytest.approx(1.6)
    assert ratio_at(temperature[::-1], [11.2, 9.0, 7.0], 125.0, -40.0) == pytest.approx(1.6)


# sweeps written by the decks
def test_read_sweep():
    sweep = read_sweep(CASES / "tc_sweep.txt", ["temp-sweep", "vref", "iout0"])
    assert list(sweep["temp-sweep"]) == [-40.0, 27.0, 125.0]
    assert sweep["vref"][1] == 1.24
    assert sweep["iout0"][2] == pytest.approx(11.2e-6)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_sweep(tmp_path / "tc.txt", ["vref"])


@pytest.mark.parametrize("name", ["tc_garbled.txt", "tc_text.txt"])
def test_garbled_sweep_fails(name):
    with pytest.raises(MeasurementError):
        read_sweep(CASES / name, ["temp-sweep", "vref", "iout0"])


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        read_sweep(CASES / "tc_sweep.txt", ["temp-sweep", "iout3"])


# noise
def test_noise_shares_split_thermal_and_flicker():
    plot = read_raw(CASES / "noise_two_resistors.raw")
    at_1k = {name: values[0] for name, values in plot.items()}
    shares = noise_shares(at_1k, at_1k["onoise_spectrum"])
    total = 38e-18
    assert shares["r1"][0] == pytest.approx(9e-18 / total * 100)
    assert shares["r1"][1] == pytest.approx(16e-18 / total * 100)
    assert shares["r2"] == pytest.approx((9e-18 / total * 100, 0.0))
    assert shares["m.x1.mn"] == pytest.approx((4e-18 / total * 100, 0.0))
    assert sum(sum(pair) for pair in shares.values()) == pytest.approx(100.0)


def test_noise_shares_read_dotted_flicker():
    plot = read_raw(CASES / "noise_two_resistors.raw")
    at_100k = {name: values[1] for name, values in plot.items()}
    shares = noise_shares(at_100k, at_100k["onoise_spectrum"])
    assert shares["m.x1.mn"] == pytest.approx((5.0, 5.0))
    assert set(shares) == {"r1", "r2", "m.x1.mn"}


def test_truncated_rawfile_fails(tmp_path):
    text = (CASES / "noise_two_resistors.raw").read_text().splitlines()
    broken = tmp_path / "noise.raw"
    broken.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(MeasurementError):
        read_raw(broken)
