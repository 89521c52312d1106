"""Hold, filter and spectrum measures"""
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from model.signals import DAC_RATE

OVERSAMPLING = 10
EDGE = 1e-9
WINDOW = 200e-6


@dataclass
class Spectrum:
    freq_hz: np.ndarray
    density: np.ndarray
    averages: int
    resolution_hz: float


def check_record(samples, minimum=1):
    samples = np.asarray(samples)
    if samples.ndim != 1 or samples.size < minimum:
        raise ValueError(f"record of shape {samples.shape}, at least {minimum} samples needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a value that is not finite")
    return samples


def hold_response(freq_hz, edge_s=EDGE):
    """Zero-order hold at the DAC rate with linear edges, unity at DC."""
    period = 1 / DAC_RATE
    return np.sinc(freq_hz * period) * np.sinc(freq_hz * edge_s) * np.exp(-1j * np.pi * freq_hz * (period + edge_s))


def hold_delay(edge_s=EDGE):
    return (1 / DAC_RATE + edge_s) / 2


def evaluate(response, freq_hz):
    values = np.asarray(response(freq_hz), complex)
    if values.shape != freq_hz.shape or not np.all(np.isfinite(values)):
        raise ValueError("the response is not a finite array over the frequencies asked for")
    return values


def hold_and_filter(samples, response, oversampling=OVERSAMPLING, edge_s=EDGE):
    """DAC output and filter output on a grid of oversampling times the DAC rate.

    The samples are spread on the fine grid and the hold is applied as its continuous-time transfer,
    so that the held waveform is exact up to the grid's Nyquist frequency. Repeating each sample on
    the fine grid instead folds the sinc's tail back, which reads the 49 MHz image of a 1 MHz tone
    0.14 dB high on a 10x grid.
    """
    samples = check_record(samples)
    count = samples.size * oversampling
    rate = DAC_RATE * oversampling
    freq = np.fft.rfftfreq(count, 1 / rate)

    # Spread the samples
    spread = np.zeros(count)
    spread[::oversampling] = samples * oversampling

    # Hold, then filter
    held = np.fft.rfft(spread) * hold_response(freq, edge_s)
    output = held * evaluate(response, freq)
    return np.fft.irfft(held, count), np.fft.irfft(output, count)


def density(record, rate, window_s=WINDOW):
    """One-sided power density, Hann window, half overlap."""
    length = round(window_s * rate)
    record = check_record(record, length)
    freq, psd = signal.welch(record, rate, window="hann", nperseg=length, noverlap=length // 2,
                             detrend=False, scaling="density")
    averages = (record.size - length) // (length - length // 2) + 1
    window = signal.get_window("hann", length)
    resolution = rate * np.sum(window ** 2) / np.sum(window) ** 2
    return Spectrum(freq, psd, averages, resolution)


def band_power(spectrum, low_hz, high_hz):
    if not 0 <= low_hz < high_hz <= spectrum.freq_hz[-1]:
        raise ValueError(f"band {low_hz:g} to {high_hz:g} Hz lies outside the spectrum")
    step = spectrum.freq_hz[1] - spectrum.freq_hz[0]
    inside = (spectrum.freq_hz >= low_hz) & (spectrum.freq_hz <= high_hz)
    return np.sum(spectrum.density[inside]) * step


def delayed(spectrum, freq_hz, delay_s):
    return spectrum * np.exp(-2j * np.pi * freq_hz * delay_s)


def error_vector_magnitude(reference, measured, rate, band_hz, decimation=1, stride=1, matched=None):
    """EVM of a measured complex record against its reference over the band.

    Both records are periodic. They are compared on a grid decimation times coarser than their own,
    at every stride-th sample of it, after one best-fit complex gain and delay of the measured one.
    Returns the EVM as a ratio, the gain and the delay.
    """
    reference = check_record(reference, decimation * stride)
    measured = check_record(measured, decimation * stride)
    if reference.size != measured.size or reference.size % decimation:
        raise ValueError("the records differ in length or do not decimate evenly")
    if band_hz >= rate / decimation / 2:
        raise ValueError(f"band of {band_hz:g} Hz does not fit the decimated grid")

    # Limit both to the band on the coarse grid
    count = reference.size // decimation
    bins = np.round(np.fft.fftfreq(count) * count).astype(int) % reference.size
    freq = np.fft.fftfreq(count, decimation / rate)
    shape = (np.abs(freq) <= band_hz).astype(float)
    if matched is not None:
        shape = shape * matched(freq)
    wanted = np.fft.fft(reference)[bins] * shape
    received = np.fft.fft(measured)[bins] * shape
    picked = np.fft.ifft(wanted)[::stride]
    if not np.any(picked):
        raise ValueError("the reference is empty in the band")

    def fit(delay_s):
        samples = np.fft.ifft(delayed(received, freq, -delay_s))[::stride]
        gain = np.vdot(picked, samples) / np.vdot(picked, picked)
        error = samples / gain - picked
        return np.sqrt(np.vdot(error, error).real / np.vdot(picked, picked).real), gain

    # Find the delay to a sample, then refine it
    correlation = np.fft.ifft(np.conj(wanted) * received)
    lag = int(np.argmax(np.abs(correlation)))
    if lag > count // 2:
        lag -= count
    step = decimation / rate
    best = optimize.minimize_scalar(lambda delay: fit(delay)[0], bounds=(lag * step - step, lag * step + step),
                                    method="bounded", options={"xatol": step * 1e-6})
    ratio, gain = fit(best.x)
    return ratio, gain, best.x
