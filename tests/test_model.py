"""Tests of the model's code: each equation on a case with a known answer, and
block results that are missing or garbled, which must raise ModelError."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import equations, mismatch
from model.bench import environment
from model.blocks import Simulator, finger_groups
from model.errors import ModelError
from model.netlist import Device, chain, core_devices, flatten, read_subcircuits, unit_types

CASES = Path(__file__).parent / "cases"
KIT = "sky130_fd_pr__"
PNP = KIT + "pnp_05v5_W3p40L3p40"
CURRENTS = np.geomspace(1e-6, 40e-6, 17)
SATURATION = 1e-17
BETA = 5.0


def ideal_pnp(units=1, celsius=27.0, beta=BETA, series=0.0):
    """A group of units with VBE = VT·ln(IC/(units·IS)) + IE·series and IB = IE/(β+1)."""
    vt = float(equations.thermal_voltage(celsius))
    collector = CURRENTS * beta / (beta + 1)
    vbe = vt * np.log(collector / (units * SATURATION)) + CURRENTS * series
    return equations.Pnp(CURRENTS, vbe, CURRENTS / (beta + 1))


# physical constants and the PNP curve
def test_thermal_voltage_at_27_c():
    assert float(equations.thermal_voltage(27.0)) == pytest.approx(25.8649e-3, rel=1e-5)


def test_pnp_curve_gives_back_its_law():
    q = ideal_pnp()
    vt = float(equations.thermal_voltage(27.0))
    current = 7.3e-6
    assert q.vbe(current) == pytest.approx(vt * math.log(current * BETA / (BETA + 1) / SATURATION), abs=1e-9)
    assert q.resistance(current) == pytest.approx(vt / current, rel=1e-6)
    assert q.beta(current) == pytest.approx(BETA, rel=1e-9)


def test_pnp_outside_its_currents_fails():
    with pytest.raises(ModelError):
        ideal_pnp().vbe(100e-6)


def test_delta_vbe_of_eight_units_is_vt_ln_8():
    q1, q2 = ideal_pnp(1), ideal_pnp(8)
    expected = float(equations.thermal_voltage(27.0)) * math.log(8)
    assert equations.delta_vbe(q1, q2, 10e-6, 10e-6) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(53.786e-3, rel=1e-4)


# the core's equations
def test_vref_equation():
    # 0.65 + 1.01·(8/1)·(0.052 + 0.0005) = 1.0742
    assert equations.vref_equation(0.65, 1.01, 8.0, 1.0, 0.052, 0.0005) == pytest.approx(1.0742, rel=1e-12)
    # the offset adds to ΔVBE, it does not subtract
    assert equations.vref_equation(0.65, 1.0, 8.0, 1.0, 0.052, 0.001) > equations.vref_equation(
        0.65, 1.0, 8.0, 1.0, 0.052, 0.0)


@pytest.mark.parametrize("vos", [0.0, 1e-3, -1e-3])
def test_core_current_balances_the_loop(vos):
    q1, q2 = ideal_pnp(1), ideal_pnp(8)
    vt = float(equations.thermal_voltage(27.0))
    r1 = 5.4e3
    # ideal units at equal currents: I·R1 = VT·ln 8 + Vos
    assert equations.core_current(q1, q2, r1, vos, 1.0) == pytest.approx((vt * math.log(8) + vos) / r1, rel=1e-7)


def test_core_current_with_unequal_mirror():
    q1, q2 = ideal_pnp(1), ideal_pnp(8)
    vt = float(equations.thermal_voltage(27.0))
    r1, m21 = 5.4e3, 1.1
    # I2 = 1.1·I1, so ΔVBE = VT·ln(8/1.1) and I1 = ΔVBE/(1.1·R1)
    expected = vt * math.log(8 / 1.1) / (m21 * r1)
    assert equations.core_current(q1, q2, r1, 0.0, m21) == pytest.approx(expected, rel=1e-7)


def test_core_current_out_of_the_curves_fails():
    with pytest.raises(ModelError):
        equations.core_current(ideal_pnp(1), ideal_pnp(8), 10.0, 0.0, 1.0)


def test_operating_point():
    q1, q2, q3 = ideal_pnp(1), ideal_pnp(8), ideal_pnp(1)
    vt = float(equations.thermal_voltage(27.0))
    r1, r2, m31 = 5.4e3, 48e3, 1.02
    point = equations.operating_point(q1, q2, q3, r1, r2, 0.0, 1.0, m31)
    i1 = vt * math.log(8) / r1
    assert point["i1"] == pytest.approx(i1, rel=1e-7)
    assert point["i3"] == pytest.approx(m31 * i1, rel=1e-7)
    vbe3 = vt * math.log(m31 * i1 * BETA / (BETA + 1) / SATURATION)
    assert point["vref"] == pytest.approx(vbe3 + m31 * r2 / r1 * vt * math.log(8), abs=1e-8)


def test_pnp_terms_split():
    vt = float(equations.thermal_voltage(27.0))
    series = 200.0
    q1 = ideal_pnp(1, beta=4.0, series=series)
    q2 = ideal_pnp(8, beta=6.0, series=series / 8)
    i1, i2 = 10e-6, 11e-6
    terms = equations.pnp_terms(q1, q2, 8, i1, i2, 27.0)
    assert terms["ideal"] == pytest.approx(vt * math.log(8 * i1 / i2), rel=1e-9)
    assert terms["base"] == pytest.approx(vt * math.log((4 / 5) / (6 / 7)), rel=1e-6)
    assert terms["rest"] == pytest.approx(i1 * series - i2 * series / 8, rel=1e-3)


def test_resistor_parts():
    ends, body = equations.resistor_parts([3000.0, 3100.0], [5000.0, 5200.0])
    np.testing.assert_allclose(body, [2000.0, 2100.0])
    np.testing.assert_allclose(ends, [1000.0, 1000.0])


def test_resistor_parts_garbled_fails():
    with pytest.raises(ModelError):
        equations.resistor_parts([3000.0], [2900.0])


def test_largest_gap():
    assert equations.largest_gap([1.2, 1.201, 1.2], [1.2, 1.2, 1.2015]) == pytest.approx(1.5e-3, rel=1e-9)
    with pytest.raises(ModelError):
        equations.largest_gap([1.2, 1.2], [1.2, 1.2, 1.2])


# noise
def test_noise_gains_of_an_ideal_core():
    gains = equations.noise_gains(r1=5e3, r2=45e3, re1=2.5e3, re2=2.5e3, re3=2.6e3)
    offset = (2.6e3 + 45e3) / 5e3
    assert gains["ota"] == pytest.approx(offset)
    assert gains["vref"] == 1.0
    assert gains["m1"] == pytest.approx(offset * 2.5e3)
    assert gains["m2"] == pytest.approx(offset * 7.5e3)
    assert gains["m3"] == pytest.approx(47.6e3)


def test_noise_gain_of_the_loop_uses_re2_minus_re1():
    gains = equations.noise_gains(r1=5e3, r2=45e3, re1=3e3, re2=2e3, re3=0.0)
    assert gains["ota"] == pytest.approx(45e3 / 4e3)


def test_vref_noise_density_adds_powers():
    density = equations.vref_noise_density({"a": [3.0, 1.0], "b": [2.0, 0.0]}, {"a": 1.0, "b": 2.0})
    np.testing.assert_allclose(density, [5.0, 1.0])
    with pytest.raises(ModelError):
        equations.vref_noise_density({"a": [1.0]}, {"b": 1.0})


def test_band_noise_of_white_density():
    frequency = np.geomspace(0.01, 1e5, 141)
    rms, peak = equations.band_noise(frequency, np.full(frequency.size, 100e-9), 0.1, 10.0)
    assert rms == pytest.approx(100e-9 * math.sqrt(9.9), rel=1e-6)
    assert peak == pytest.approx(6.6 * rms)


def test_band_noise_of_flicker_density():
    frequency = np.geomspace(0.01, 1e5, 141)
    density = 1e-6 / np.sqrt(frequency)
    rms, _ = equations.band_noise(frequency, density, 0.1, 10.0)
    # ∫ k²/f df from 0.1 to 10 Hz = k²·ln 100
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=3e-3)


def test_band_noise_needs_the_band():
    frequency = np.geomspace(1.0, 1e5, 101)
    with pytest.raises(ModelError):
        equations.band_noise(frequency, np.ones(frequency.size), 0.1, 10.0)
    frequency = np.geomspace(0.01, 1e5, 141)
    density = np.ones(frequency.size)
    density[40] = np.nan
    with pytest.raises(ModelError):
        equations.band_noise(frequency, density, 0.1, 10.0)


# netlist
def test_core_devices_from_a_netlist():
    core = core_devices(CASES / "model_core.sp")
    assert [len(group) for group in (core.m1, core.m2, core.m3, core.q1, core.q2, core.q3)] == [2, 2, 1, 1, 2, 1]
    assert [device.name for device in core.r1] == ["xr1a.xu0", "xr1a.xu1", "xr1b.xu0", "xr1b.xu1"]
    assert unit_types(core.r1) == {(KIT + "res_high_po_5p73", 8.2): 4}
    assert unit_types(core.r2) == {(KIT + "res_high_po_5p73", 8.2): 2}
    assert core.m3[0].params["w"] == "40"


def test_broken_chain_fails():
    with pytest.raises(ModelError, match="chains"):
        core_devices(CASES / "model_core_broken_chain.sp")


def test_unknown_cell_fails():
    with pytest.raises(ModelError, match="known cell"):
        flatten(read_subcircuits(CASES / "model_unknown_cell.sp"), "bgr_core")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelError):
        read_subcircuits(tmp_path / "none.sp")


def test_chain_with_two_paths_fails():
    units = [Device("a", KIT + "res_high_po_1p41", ["x", "y", "0"]),
             Device("b", KIT + "res_high_po_1p41", ["x", "y", "0"])]
    with pytest.raises(ModelError):
        chain(units, "x", "y")


def test_finger_groups():
    fet = KIT + "pfet_01v8"
    devices = [Device("a", fet, ["d", "g", "s", "b"], {"w": "2", "l": "1", "ad": "1"}),
               Device("b", fet, ["d", "g", "s", "b"], {"w": "2", "l": "1", "ad": "2"}),
               Device("c", fet, ["d", "g", "s", "b"], {"w": "4", "l": "1"}),
               Device("d", fet, ["e", "g", "s", "b"], {"w": "2", "l": "1"})]
    assert sorted(finger_groups(devices)) == [[0, 1], [2], [3]]


# mismatch
def test_kit_coefficients(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("".join(f".include {CASES / 'model_kit' / name}\n"
                              for name in ("models_global.spice", "models_bjt.spice")))
    found = mismatch.kit_coefficients(header)
    assert found[f"sw_mm_vth0_{KIT}pfet_01v8"] == pytest.approx(6.0e-3)
    assert found[f"{PNP}:bf"] == pytest.approx(0.45 * 5.0e-2)
    assert found[f"{PNP}:is"] == pytest.approx(0.13 * 2.0e-2)
    assert found[f"{KIT}pnp_05v5_W0p68L0p68:is"] == pytest.approx(2.0e-2)


def test_kit_coefficients_need_both_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'model_kit' / 'models_global.spice'}\n")
    with pytest.raises(ModelError):
        mismatch.kit_coefficients(header)


def test_pelgrom_sigmas():
    coefficients = {f"sw_mm_vth0_{KIT}pfet_01v8": 6e-3, f"sw_mm_{KIT}res_high_po": 2e-2,
                    f"sw_mm_{KIT}res_generic_po_head": 6e-2}
    fet = Device("m", KIT + "pfet_01v8", ["d", "g", "s", "b"], {"w": "40", "l": "10"})
    assert mismatch.threshold_sigma(coefficients, fet) == pytest.approx(6e-3 / 20)
    unit = Device("r", KIT + "res_high_po_1p41", ["a", "b", "0"], {"l": "7.6"})
    body, ends = mismatch.resistor_sigmas(coefficients, unit)
    assert body == pytest.approx(2e-2 / math.sqrt(1.41 * 7.6))
    assert ends == pytest.approx(6e-2 / math.sqrt(1.41))
    with pytest.raises(ModelError):
        mismatch.threshold_sigma(coefficients, Device("n", KIT + "nfet_01v8", [], {"w": "1", "l": "1"}))


def small_core():
    return core_devices(CASES / "model_core.sp")


def curves_for(core, r1_unit=1350.0, r2_unit=12000.0):
    q = {"q1": ideal_pnp(1), "q2": ideal_pnp(2), "q3": ideal_pnp(1)}
    return {**q, "vos": 0.0, "m21": 1.0, "m31": 1.0, "gm_id": 10.0,
            "beta": {name: BETA for name in q},
            "r1_ends": np.full(len(core.r1), 0.0), "r1_body": np.full(len(core.r1), r1_unit),
            "r2_ends": np.full(len(core.r2), 0.0), "r2_body": np.full(len(core.r2), r2_unit)}


def zero_coefficients():
    names = [f"sw_mm_vth0_{KIT}pfet_01v8", f"sw_mm_{KIT}res_high_po", f"sw_mm_{KIT}res_generic_po_head",
             f"{PNP}:is", f"{PNP}:bf"]
    return {name: 0.0 for name in names}


def test_samples_without_mismatch_are_the_nominal_point():
    core = small_core()
    curves = curves_for(core)
    values = mismatch.samples(core, curves, zero_coefficients(), [], np.zeros(0), 27.0, count=20)
    nominal = equations.operating_point(curves["q1"], curves["q2"], curves["q3"], 4 * 1350.0, 2 * 12000.0,
                                        0.0, 1.0, 1.0)["vref"]
    np.testing.assert_allclose(values, nominal, atol=1e-12)


def test_samples_spread_from_the_ota_offset():
    core = small_core()
    curves = curves_for(core)
    fet = KIT + "pfet_01v8"
    devices = [Device("a", fet, ["d", "g", "s", "b"], {"w": "1", "l": "1"}),
               Device("b", fet, ["d", "g", "s", "b"], {"w": "1", "l": "1"})]
    coefficients = {**zero_coefficients(), f"sw_mm_vth0_{KIT}pfet_01v8": 1e-3}
    sensitivity = np.array([1.0, -0.5])
    values = mismatch.samples(core, curves, coefficients, devices, sensitivity, 27.0, count=1000)
    r1, r2 = 4 * 1350.0, 2 * 12000.0

    def vref(vos):
        return equations.operating_point(curves["q1"], curves["q2"], curves["q3"], r1, r2, vos, 1.0, 1.0)["vref"]

    gain = (vref(1e-4) - vref(-1e-4)) / 2e-4
    expected = abs(gain) * 1e-3 * math.hypot(1.0, 0.5)
    assert np.std(values, ddof=1) == pytest.approx(expected, rel=0.1)


def test_samples_are_repeatable():
    core = small_core()
    coefficients = {**zero_coefficients(), f"sw_mm_{KIT}res_high_po": 2e-2}
    first = mismatch.samples(core, curves_for(core), coefficients, [], np.zeros(0), 27.0, count=50)
    second = mismatch.samples(core, curves_for(core), coefficients, [], np.zeros(0), 27.0, count=50)
    np.testing.assert_array_equal(first, second)
    assert np.std(first) > 0


# block results that are missing or garbled
@pytest.fixture
def simulator(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* empty\n")
    netlist.write_text("* empty\n")
    return Simulator(tmp_path, header, netlist, 1.8, 27.0)


def test_rows_read(simulator):
    table = simulator.read_rows("block", [["27", "1.5", "2e-6"]], 1, 3)
    np.testing.assert_allclose(table, [[27.0, 1.5, 2e-6]])


@pytest.mark.parametrize("rows, count, width", [
    ([], 1, 3),                              # no row came back
    ([["27", "1.5"]], 1, 3),                 # a row cut short
    ([["27", "1.5", "oops"]], 1, 3),         # a field that is not a number
    ([["27", "1.5", "nan"]], 1, 3),          # a number that is not finite
    ([["27", "1", "2"], ["27", "1", "2"]], 1, 3),  # more rows than asked
])
def test_garbled_rows_fail(simulator, rows, count, width):
    with pytest.raises(ModelError):
        simulator.read_rows("block", rows, count, width)


def test_missing_spectrum_fails(simulator):
    with pytest.raises(ModelError):
        simulator.spectrum("absent.txt", "onoise_spectrum")


def test_missing_header_fails(tmp_path):
    with pytest.raises(ModelError):
        Simulator(tmp_path, tmp_path / "none.spice", tmp_path / "none.spice", 1.8, 27.0)


@pytest.mark.parametrize("values", [
    ([1e-6, 2e-6, 3e-6], [0.5, 0.52, 0.53], [1e-8, 2e-8, 3e-8]),            # too few points
    ([1e-6, 2e-6, 3e-6, 4e-6], [0.5, 0.52, 0.51, 0.53], [1e-8] * 4),       # VBE falls
    ([1e-6, 2e-6, 3e-6, 4e-6], [0.5, 0.52, 0.53, 0.54], [1e-8, 0, 1e-8, 1e-8]),  # a base current of zero
])
def test_garbled_pnp_curve_fails(values):
    with pytest.raises(ModelError):
        equations.Pnp(*values)


def test_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ModelError):
        environment()


def test_samples_spread_from_the_pnp_saturation_currents():
    core = small_core()
    curves = curves_for(core)
    coefficients = {**zero_coefficients(), f"{PNP}:is": 0.02}
    values = mismatch.samples(core, curves, coefficients, [], np.zeros(0), 27.0, count=1000)
    r1, r2 = 4 * 1350.0, 2 * 12000.0
    names = ("q1", "q2", "q3")

    def vref(shifts):
        groups = [mismatch.ShiftedPnp(curves[name], shift) for name, shift in zip(names, shifts)]
        return equations.operating_point(*groups, r1, r2, 0.0, 1.0, 1.0)["vref"]

    vt = float(equations.thermal_voltage(27.0))
    expected = 0.0
    for index, name in enumerate(names):
        step = np.zeros(3)
        step[index] = 1e-4
        gain = (vref(step) - vref(-step)) / 2e-4
        expected += (gain * vt * 0.02 / math.sqrt(len(getattr(core, name)))) ** 2
    assert np.std(values, ddof=1) == pytest.approx(math.sqrt(expected), rel=0.1)


def test_samples_of_one_source():
    core = small_core()
    fet = KIT + "pfet_01v8"
    devices = [Device("a", fet, ["d", "g", "s", "b"], {"w": "1", "l": "1"})]
    coefficients = {**zero_coefficients(), f"sw_mm_vth0_{KIT}pfet_01v8": 1e-3, f"sw_mm_{KIT}res_high_po": 2e-2}
    args = (core, curves_for(core), coefficients, devices, np.array([1.0]), 27.0)
    both = np.var(mismatch.samples(*args, count=2000))
    ota = np.var(mismatch.samples(*args, count=2000, sources=["ota"]))
    resistors = np.var(mismatch.samples(*args, count=2000, sources=["resistors"]))
    assert ota > 0 and resistors > 0
    assert ota + resistors == pytest.approx(both, rel=0.1)
    with pytest.raises(ModelError):
        mismatch.samples(*args, count=10, sources=["capacitors"])
