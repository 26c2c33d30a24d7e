"""The bandgap core's equations.

    I2·R1 = ΔVBE + Vos,    ΔVBE = VBE1(I1) − VBE2(I2),    I2 = m21·I1,  I3 = m31·I1
    VREF  = VBE3(I3) + (I3/I2)·(R2/R1)·(ΔVBE + Vos)

VBE(I, T) is the PNP units' own curve at their emitter current, so the base
current (IC = IE·β/(β+1)) and the series resistance are in it. The terms
are split out by pnp_terms. R1 and R2 are sums of res_high_po units whose
body carries the temperature coefficient and whose ends do not. m21 and m31
are the mirror's current ratios at the drains' own voltages, and Vos is the
OTA's input offset, vb − va at balance.
"""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from model.errors import ModelError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
PEAK_TO_PEAK = 6.6


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, dtype=float) + KELVIN) / CHARGE


class Pnp:
    """VBE and base current of a group of PNP units against emitter current, at one temperature."""

    def __init__(self, currents, vbe, base):
        currents = np.asarray(currents, dtype=float)
        vbe = np.asarray(vbe, dtype=float)
        base = np.asarray(base, dtype=float)
        if currents.ndim != 1 or currents.size < 4 or vbe.shape != currents.shape or base.shape != currents.shape:
            raise ModelError("a PNP curve needs at least four points of current, VBE and base current")
        if np.any(np.diff(currents) <= 0) or np.any(currents <= 0):
            raise ModelError("PNP currents must rise and be positive")
        if np.any(np.diff(vbe) <= 0):
            raise ModelError("VBE does not rise with current")
        if np.any(base <= 0) or np.any(base >= currents):
            raise ModelError("a base current is not between zero and the emitter current")
        self.low, self.high = currents[0], currents[-1]
        self.curve = CubicSpline(np.log(currents), vbe)
        self.base_curve = CubicSpline(np.log(currents), np.log(base))

    def check(self, current):
        # a part in 1e9 over the ends is rounding, as m21·(high/m21) gives
        if not self.low * (1 - 1e-9) <= current <= self.high * (1 + 1e-9):
            raise ModelError(f"{current * 1e6:.3f} uA lies outside the simulated PNP currents")

    def vbe(self, current):
        self.check(current)
        return float(self.curve(np.log(current)))

    def resistance(self, current):
        """Small-signal dVBE/dIE."""
        self.check(current)
        return float(self.curve(np.log(current), 1)) / current

    def beta(self, current):
        self.check(current)
        return current / float(np.exp(self.base_curve(np.log(current)))) - 1


def delta_vbe(q1, q2, i1, i2):
    return q1.vbe(i1) - q2.vbe(i2)


def vref_equation(vbe3, ratio32, r2, r1, dvbe, vos):
    """VREF = VBE3 + (I3/I2)·(R2/R1)·(ΔVBE + Vos)."""
    return vbe3 + ratio32 * (r2 / r1) * (dvbe + vos)


def core_current(q1, q2, r1, vos, m21):
    """I1 at which the loop balances: VBE2(I2) + I2·R1 − VBE1(I1) = Vos."""
    low = max(q1.low, q2.low / m21)
    high = min(q1.high, q2.high / m21)

    def balance(i1):
        return q2.vbe(m21 * i1) + m21 * i1 * r1 - q1.vbe(i1) - vos

    if not balance(low) < 0 < balance(high):
        raise ModelError("the loop's balance lies outside the simulated PNP currents")
    return brentq(balance, low, high, xtol=1e-15, rtol=1e-12)


def operating_point(q1, q2, q3, r1, r2, vos, m21, m31):
    """Branch currents, ΔVBE and VREF of the core at one temperature."""
    i1 = core_current(q1, q2, r1, vos, m21)
    i2, i3 = m21 * i1, m31 * i1
    dvbe = delta_vbe(q1, q2, i1, i2)
    vbe3 = q3.vbe(i3)
    return {"i1": i1, "i2": i2, "i3": i3, "dvbe": dvbe, "vbe3": vbe3,
            "va": q1.vbe(i1), "vb": q1.vbe(i1) + vos,
            "vref": vref_equation(vbe3, i3 / i2, r2, r1, dvbe, vos)}


def pnp_terms(q1, q2, units, i1, i2, celsius):
    """ΔVBE split into its ideal part, the base-current part and the rest (series resistance)."""
    vt = float(thermal_voltage(celsius))
    ideal = vt * np.log(units * i1 / i2)
    base = vt * np.log((q1.beta(i1) / (1 + q1.beta(i1))) / (q2.beta(i2) / (1 + q2.beta(i2))))
    return {"ideal": ideal, "base": base, "rest": delta_vbe(q1, q2, i1, i2) - ideal - base}


def resistor_parts(unit, double):
    """Ends and body of a unit from the unit and one of twice its length."""
    unit = np.asarray(unit, dtype=float)
    body = np.asarray(double, dtype=float) - unit
    ends = unit - body
    if np.any(body <= 0) or np.any(ends < 0):
        raise ModelError("a resistor unit's body or ends came out negative")
    return ends, body


def largest_gap(model, sweep):
    model = np.asarray(model, dtype=float)
    sweep = np.asarray(sweep, dtype=float)
    if model.shape != sweep.shape or model.size == 0:
        raise ModelError("the model's curve and the sweep have different points")
    return float(np.max(np.abs(model - sweep)))


def vref_noise_density(legs, gains):
    """VREF noise density from independent sources: sqrt(Σ (gain·density)²)."""
    if set(legs) != set(gains):
        raise ModelError("every noise source needs its gain")
    return np.sqrt(sum((gains[name] * np.asarray(legs[name], dtype=float)) ** 2 for name in legs))


def noise_gains(r1, r2, re1, re2, re3):
    """Gains to VREF of each core noise source (V/V for voltages, V/A for currents).

    re1, re2 and re3 are the PNP groups' dVBE/dIE. A voltage in the loop moves the
    mirror's common current by δI·(R1 + re2 − re1) = v; a current noise in M1 moves
    it by re1·i/(R1 + re2 − re1), one in M2 by −(R1 + re2)·i/(R1 + re2 − re1), and
    each δI of M3 reaches VREF through re3 + R2.
    """
    loop = r1 + re2 - re1
    if loop <= 0:
        raise ModelError("the loop's resistance R1 + re2 - re1 is not positive")
    offset = (re3 + r2) / loop
    return {"ota": offset, "va": offset, "vb": offset, "vref": 1.0,
            "m1": offset * re1, "m2": offset * (re2 + r1), "m3": re3 + r2}


def band_noise(frequency, density, low, high):
    """rms and peak-to-peak (6.6 rms) of a density integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] > low or frequency[-1] < high:
        raise ModelError(f"the noise densities do not span {low:g} to {high:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density is negative or not finite")
    inside = (frequency > low) & (frequency < high)
    log_power = np.interp(np.log([low, high]), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2))
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.concatenate([[np.exp(log_power[0])], density[inside] ** 2, [np.exp(log_power[1])]])
    rms = float(np.sqrt(np.trapezoid(power, points)))
    return rms, PEAK_TO_PEAK * rms
