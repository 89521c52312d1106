"""Baseband test signals"""
from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np

DAC_RATE = 50e6
FULL_SCALE = 0.4
BACKOFF_DB = 1.0
DURATION = 4e-3

# 8DPSK phase steps in units of pi/4, indexed by the three bits as a number
DPSK8_STEPS = (0, 1, 3, 2, 7, 6, 4, 5)


@dataclass
class Signal:
    name: str
    title: str
    in_phase: np.ndarray
    quadrature: np.ndarray
    band_hz: float
    stride: int
    matched: Optional[Callable] = None


def frequencies(count, rate):
    return np.fft.rfftfreq(count, 1 / rate)


def scale(in_phase, quadrature, backoff_db=BACKOFF_DB):
    """Set the larger peak of I and Q to the DAC's full scale less the back-off."""
    peak = max(np.max(np.abs(in_phase)), np.max(np.abs(quadrature)))
    gain = FULL_SCALE * 10 ** (-backoff_db / 20) / peak
    return in_phase * gain, quadrature * gain


def gaussian(freq_hz, bandwidth_hz):
    """Gaussian pulse filter with its -3 dB point at bandwidth_hz."""
    sigma = np.sqrt(np.log(2)) / (2 * np.pi * bandwidth_hz)
    return np.exp(-2 * (np.pi * sigma * freq_hz) ** 2)


def root_raised_cosine(freq_hz, symbol_rate, rolloff):
    magnitude = np.abs(freq_hz) / symbol_rate
    inner = (1 - rolloff) / 2
    outer = (1 + rolloff) / 2
    slope = np.clip((magnitude - inner) / rolloff, 0, 1)
    response = np.sqrt(0.5 * (1 + np.cos(np.pi * slope)))
    return np.where(magnitude <= inner, 1.0, np.where(magnitude < outer, response, 0.0))


def gfsk(bit_rate, duration=DURATION, bt=0.5, index=0.5, seed=1):
    samples_per_bit = round(DAC_RATE / bit_rate)
    if samples_per_bit * bit_rate != DAC_RATE:
        raise ValueError(f"{bit_rate} b/s does not divide {DAC_RATE} S/s")
    count = round(duration * bit_rate)
    if count % 2:
        raise ValueError("the record needs an even number of bits")

    # Draw the bits
    rng = np.random.default_rng(seed)
    symbols = 2.0 * rng.integers(0, 2, count) - 1

    # Close the phase over the record, so that it repeats without a step
    if symbols.sum() % 4:
        symbols[-1] = -symbols[-1]

    # Shape the frequency pulse
    nrz = np.repeat(symbols, samples_per_bit)
    shaped = np.fft.irfft(np.fft.rfft(nrz) * gaussian(frequencies(nrz.size, DAC_RATE), bt * bit_rate),
                          nrz.size)
    deviation = index * bit_rate / 2
    phase = 2 * np.pi * deviation * np.cumsum(shaped) / DAC_RATE

    in_phase, quadrature = scale(np.cos(phase), np.sin(phase))
    title = f"GFSK {bit_rate / 1e6:g} Mb/s (BT {bt:g}, index {index:g}, deviation {deviation / 1e3:g} kHz)"
    return Signal(f"gfsk_{bit_rate / 1e6:g}m", title, in_phase, quadrature, bit_rate, 1)


def dpsk8(duration=DURATION, symbol_rate=1e6, rolloff=0.4, seed=3):
    samples_per_symbol = round(DAC_RATE / symbol_rate)
    count = round(duration * symbol_rate)

    # Map bit triplets to phase steps
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, (count, 3))
    steps = np.array(DPSK8_STEPS)[bits @ np.array([4, 2, 1])]
    phase = np.cumsum(steps * np.pi / 4)

    # Shape the symbols with the root-raised-cosine pulse
    impulses = np.zeros(count * samples_per_symbol, complex)
    impulses[::samples_per_symbol] = np.exp(1j * phase)
    pulse = root_raised_cosine(np.fft.fftfreq(impulses.size, 1 / DAC_RATE), symbol_rate, rolloff)
    baseband = np.fft.ifft(np.fft.fft(impulses) * pulse)

    in_phase, quadrature = scale(baseband.real, baseband.imag)
    title = f"8DPSK {symbol_rate / 1e6:g} Msym/s (root raised cosine, roll-off {rolloff:g})"

    def matched(freq_hz):
        return root_raised_cosine(freq_hz, symbol_rate, rolloff)

    return Signal("dpsk8", title, in_phase, quadrature, (1 + rolloff) * symbol_rate / 2,
                  samples_per_symbol, matched)


def records(duration=DURATION):
    return [gfsk(1e6, duration, seed=1), gfsk(2e6, duration, seed=2), dpsk8(duration, seed=3)]
