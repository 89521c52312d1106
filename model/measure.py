# Measurements on frequency responses

import numpy as np

REFERENCE_HZ = 10e3
POLARITY_LIMIT_DEG = 10.0


class MeasurementError(ValueError):
    pass


class PolarityError(MeasurementError):
    pass


def _checked(freq_hz, response):
    freq = np.asarray(freq_hz, dtype=float)
    values = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or values.shape != freq.shape:
        raise MeasurementError(f"frequency and response differ in shape: {freq.shape}, {values.shape}")
    if len(freq) < 2:
        raise MeasurementError("a response needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("response holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(values == 0):
        raise MeasurementError("response is zero at some frequency")
    return freq, values


def _at(freq, values, at_hz):
    """Gain in dB and phase in degrees at one frequency, interpolated in log frequency."""
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasurementError(f"{at_hz:g} Hz lies outside the response ({freq[0]:g} to {freq[-1]:g} Hz)")
    log_freq = np.log(freq)
    gain = np.interp(np.log(at_hz), log_freq, 20 * np.log10(np.abs(values)))
    phase = np.interp(np.log(at_hz), log_freq, np.degrees(np.unwrap(np.angle(values))))
    return gain, phase


def low_frequency_phase(freq_hz, response, reference_hz=REFERENCE_HZ):
    """Phase at the reference frequency, wrapped to -180 to 180 degrees."""
    freq, values = _checked(freq_hz, response)
    _, phase = _at(freq, values, reference_hz)
    return (phase + 180) % 360 - 180


def check_polarity(freq_hz, response, reference_hz=REFERENCE_HZ):
    """Refuse a response that is not in phase with its input at low frequency."""
    phase = low_frequency_phase(freq_hz, response, reference_hz)
    if abs(phase) > POLARITY_LIMIT_DEG:
        raise PolarityError(f"phase at {reference_hz:g} Hz is {phase:.1f} deg, so the output is inverted")
    return phase


def passband_gain_db(freq_hz, response, reference_hz=REFERENCE_HZ):
    freq, values = _checked(freq_hz, response)
    check_polarity(freq, values, reference_hz)
    return _at(freq, values, reference_hz)[0]


def corner_frequency(freq_hz, response, reference_hz=REFERENCE_HZ):
    """First frequency above the reference where the gain falls 3 dB below it."""
    freq, values = _checked(freq_hz, response)
    reference = passband_gain_db(freq, values, reference_hz)
    relative = 20 * np.log10(np.abs(values)) - reference

    above = freq > reference_hz
    below = np.nonzero(above & (relative < -3))[0]
    if len(below) == 0:
        raise MeasurementError("the response never falls 3 dB below its passband")
    last = below[0]
    first = last - 1
    if freq[first] < reference_hz:
        raise MeasurementError("the response falls 3 dB within one step of the reference")

    # interpolate in log frequency between the two points around the crossing
    fraction = (-3 - relative[first]) / (relative[last] - relative[first])
    return float(np.exp(np.log(freq[first]) + fraction * (np.log(freq[last]) - np.log(freq[first]))))


def attenuation_db(freq_hz, response, at_hz, reference_hz=REFERENCE_HZ):
    """Gain at the reference less the gain at one frequency."""
    freq, values = _checked(freq_hz, response)
    reference = passband_gain_db(freq, values, reference_hz)
    return float(reference - _at(freq, values, at_hz)[0])


def error_pct(value, reference):
    """Magnitude of a figure's difference from its reference, in percent of the reference.

    The row on it has a maximum only, so a signed error would fail whenever the value reads low.
    """
    if not (np.isfinite(value) and np.isfinite(reference)) or reference <= 0:
        raise MeasurementError(f"no error between {value} and {reference}")
    return float(abs(value - reference) / reference * 100)
