# Amplifier parameters from open-loop simulations

import numpy as np
from scipy.optimize import least_squares

from .measure import MeasurementError

# band of the filter up to the first DAC image
BAND_HZ = (1e6, 50e6)
FIT_HZ = (1e3, 60e6)

# The tracking zero of the compensation cancels the second pole in both OTAs, so the fit
# often puts p2 at its upper bound, where it acts only far above the fitted band.
P2_MAX_HZ = 100e9

# A misfit beyond these limits means broken data or an amplifier that the two-pole form
# no longer describes. The model bench prints each fit's misfit.
MISFIT_LIMIT_DB = 2.5
MISFIT_LIMIT_DEG = 25.0


def _band(freq, low_hz, high_hz):
    inside = (freq >= low_hz) & (freq <= high_hz)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three points between {low_hz:g} and {high_hz:g} Hz")
    return inside


def output_resistance(freq_hz, impedance, load, band=BAND_HZ):
    """Series output resistance, from the impedance seen in the test load less that load."""
    freq = np.asarray(freq_hz, dtype=float)
    output = 1 / (1 / np.asarray(impedance) - np.asarray(load))
    resistance = np.median(output[_band(freq, *band)].real)
    if not resistance > 0:
        raise MeasurementError(f"output resistance is not positive: {resistance:g} ohm")
    return float(resistance)


def input_capacitance(freq_hz, admittance, band=BAND_HZ):
    """Capacitance of each input to AC ground."""
    freq = np.asarray(freq_hz, dtype=float)
    inside = _band(freq, *band)
    capacitance = np.median(np.asarray(admittance)[inside].imag / (2 * np.pi * freq[inside]))
    if not capacitance > 0:
        raise MeasurementError(f"input capacitance is not positive: {capacitance:g} F")
    return float(capacitance)


def two_pole(freq_hz, gain, gbw_hz, p2_hz):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return gain / ((1 + s * gain / (2 * np.pi * gbw_hz)) * (1 + s / (2 * np.pi * p2_hz)))


def fit_gain(freq_hz, loaded_gain, load, rout, band=FIT_HZ):
    """A0, GBW and p2 of the source behind Rout that gives the measured gain into the load.

    Returns the three and the largest misfit in dB and in degrees.
    """
    freq = np.asarray(freq_hz, dtype=float)
    inside = _band(freq, *band)
    freq = freq[inside]
    internal = np.asarray(loaded_gain)[inside] * (1 + rout * np.asarray(load)[inside])
    if np.any(internal == 0) or not np.all(np.isfinite(internal)):
        raise MeasurementError("open-loop gain is zero or not finite")
    if abs(np.angle(internal[0], deg=True)) > 45:
        raise MeasurementError("open-loop gain is inverted at low frequency")
    target = np.log(internal)

    # start from the low-frequency gain and the unity-gain crossing
    start_gain = abs(internal[0])
    crossing = np.nonzero(np.abs(internal) < 1)[0]
    start_gbw = freq[crossing[0]] if len(crossing) else freq[-1]

    def misfit(x):
        difference = np.log(two_pole(freq, *np.exp(x))) - target
        return np.concatenate([difference.real, np.unwrap(difference.imag)])

    lower = np.log([1.0, freq[0], start_gbw / 10])
    upper = np.log([1e6, 10 * freq[-1], P2_MAX_HZ])
    start = np.clip(np.log([start_gain, start_gbw, 3 * start_gbw]), lower, upper)
    result = least_squares(misfit, start, bounds=(lower, upper))
    if not result.success:
        raise MeasurementError(f"amplifier fit failed: {result.message}")
    gain, gbw, p2 = np.exp(result.x)
    difference = np.log(two_pole(freq, gain, gbw, p2)) - target
    error_db = float(np.max(np.abs(difference.real)) * 20 / np.log(10))
    error_deg = float(np.max(np.abs(np.degrees(np.angle(np.exp(1j * difference.imag))))))
    if error_db > MISFIT_LIMIT_DB or error_deg > MISFIT_LIMIT_DEG:
        raise MeasurementError(f"two-pole fit misses the amplifier by {error_db:.2f} dB "
                               f"and {error_deg:.1f} deg")
    return float(gain), float(gbw), float(p2), error_db, error_deg
