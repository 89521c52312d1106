"""Long modulated record"""
import argparse
import csv
import json
import pathlib
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy import signal as scipy_signal

from model import signals, spectrum

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
IMAGES = 4
BUTTERWORTH_HZ = 4.24e6
OUTPUT = pathlib.Path("build/record")
ROOT = pathlib.Path(__file__).resolve().parent.parent


@dataclass
class Band:
    name: str
    low_hz: float
    high_hz: float
    dac_dbc: float
    output_dbc: float
    attenuation_db: float


@dataclass
class Result:
    signal: str
    title: str
    wanted_hz: float
    output_dbv: float
    evm_pct: float
    delay_ns: float
    gain_db: float
    bands: list = field(default_factory=list)

    @property
    def evm_db(self):
        return 20 * np.log10(self.evm_pct / 100)

    @property
    def worst(self):
        return worst_band(self.bands)


def db(ratio):
    return 10 * np.log10(ratio)


def worst_band(bands):
    """The image band that lies least far below the wanted band at the output."""
    if not bands:
        raise ValueError("no image bands")
    return max(bands, key=lambda band: band.output_dbc)


def worst_corner(results):
    """The corner whose worst image band lies least far below the wanted band."""
    if not results:
        raise ValueError("no corners")
    return max(results, key=lambda corner: results[corner].worst.output_dbc)


def image_bands(band_hz):
    for order in range(1, IMAGES + 1):
        centre = order * signals.DAC_RATE
        yield f"{(centre - band_hz) / 1e6:g}-{centre / 1e6:g}", centre - band_hz, centre
        yield f"{centre / 1e6:g}-{(centre + band_hz) / 1e6:g}", centre, centre + band_hz


def run(signal, response, window_s=spectrum.WINDOW):
    """Spectra of the DAC output and the filter output, I and Q summed in power."""
    rate = signals.DAC_RATE * spectrum.OVERSAMPLING
    if signal.in_phase.size != signal.quadrature.size:
        raise ValueError(f"{signal.name}: I and Q differ in length")
    held, output = zip(*(spectrum.hold_and_filter(samples, response)
                         for samples in (signal.in_phase, signal.quadrature)))
    dac = [spectrum.density(record, rate, window_s) for record in held]
    filtered = [spectrum.density(record, rate, window_s) for record in output]
    dac[0].density = dac[0].density + dac[1].density
    filtered[0].density = filtered[0].density + filtered[1].density
    return held, output, dac[0], filtered[0]


def measure(signal, response, window_s=spectrum.WINDOW):
    rate = signals.DAC_RATE * spectrum.OVERSAMPLING
    held, output, dac, filtered = run(signal, response, window_s)

    # Compare every image band with the wanted band
    wanted_dac = spectrum.band_power(dac, 0, signal.band_hz)
    wanted_output = spectrum.band_power(filtered, 0, signal.band_hz)
    bands = []
    for name, low, high in image_bands(signal.band_hz):
        at_dac = spectrum.band_power(dac, low, high)
        at_output = spectrum.band_power(filtered, low, high)
        bands.append(Band(name, low, high, db(at_dac / wanted_dac), db(at_output / wanted_output),
                          db(at_dac / at_output)))

    # Remove the hold's own delay, then compare output with input in the band
    freq = np.fft.fftfreq(held[0].size, 1 / rate)
    advance = np.exp(2j * np.pi * freq * spectrum.hold_delay())
    reference = np.fft.ifft(np.fft.fft(held[0] + 1j * held[1]) * advance)
    measured = np.fft.ifft(np.fft.fft(output[0] + 1j * output[1]) * advance)
    ratio, gain, delay = spectrum.error_vector_magnitude(
        reference, measured, rate, signal.band_hz, spectrum.OVERSAMPLING, signal.stride, signal.matched)

    return Result(signal.name, signal.title, signal.band_hz, db(wanted_output), 100 * ratio, delay * 1e9,
                  20 * np.log10(abs(gain)), bands)


def butterworth(corner_hz=BUTTERWORTH_HZ):
    """Analytic third-order Butterworth, a stand-in for the model."""
    numerator, denominator = scipy_signal.butter(3, 2 * np.pi * corner_hz, analog=True)

    def response(freq_hz):
        return scipy_signal.freqs(numerator, denominator, 2 * np.pi * np.asarray(freq_hz))[1]

    return response


def check_parameters(path):
    """Refuse a parameters file that is not one whole JSON object."""
    path = pathlib.Path(path)
    try:
        content = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: not a readable parameters file ({error})") from error
    if not isinstance(content, dict) or not content:
        raise ValueError(f"{path}: not a parameters object")
    return path


def head_commit(root=ROOT):
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ValueError(f"cannot read the commit of {root}: {error}") from error


def collect(corner, run, commit):
    """The corner's parameters.json from the model bench's folder of the named run.

    The file must be of that corner and carry exactly the commit given, so that a file of another
    corner, an older circuit or a checkout with changes is refused.
    """
    path = pathlib.Path(run) / "spec" / "model" / corner / "parameters.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run the model bench at {corner} into {run}")
    content = json.loads(check_parameters(path).read_text())
    if content.get("corner") != corner:
        raise ValueError(f"{path}: parameters of corner {content.get('corner')!r}, not {corner}")
    if content.get("commit") != commit:
        raise ValueError(f"{path}: parameters of commit {content.get('commit')!r}, not {commit}")
    return path


class Cached:
    """A response evaluated once for each frequency grid."""

    def __init__(self, response):
        self.response = response
        self.grids = {}

    def __call__(self, freq_hz):
        key = (freq_hz.size, freq_hz[0], freq_hz[-1])
        if key not in self.grids:
            self.grids[key] = spectrum.evaluate(self.response, freq_hz)
        return self.grids[key]


def model_filter(path):
    """The rows' model from a parameters file, with the plate capacitances that the model bench measured."""
    from model.filter import Filter
    from model.parameters import read, read_plates

    return Filter(read(path), parasitics=read_plates(path))


def model_response(corner, run, commit):
    path = collect(corner, run, commit)

    # Every record has the same length, so the model is solved once on its grid of about a million
    # frequencies rather than once for each record and channel.
    return Cached(model_filter(path).response)


def describe(corner, result):
    lines = [f"{corner}, {result.title}",
             f"  wanted band 0 to {result.wanted_hz / 1e6:g} MHz, {result.output_dbv:.2f} dBV at the output",
             f"  {'image band (MHz)':<18}{'DAC (dBc)':>11}{'output (dBc)':>14}{'attenuation (dB)':>18}"]
    for band in result.bands:
        lines.append(f"  {band.name:<18}{band.dac_dbc:>11.2f}{band.output_dbc:>14.2f}{band.attenuation_db:>18.2f}")
    worst = result.worst
    lines.append(f"  worst image band {worst.name} MHz, {worst.output_dbc:.2f} dBc at the output")
    lines.append(f"  EVM {result.evm_pct:.4f} % rms ({result.evm_db:.2f} dB), "
                 f"delay {result.delay_ns:.2f} ns, gain {result.gain_db:.4f} dB")
    return "\n".join(lines)


def rows(corner, result):
    yield corner, result.signal, "output_dbv", result.output_dbv, "dBV"
    for band in result.bands:
        label = band.name.replace("-", "_")
        yield corner, result.signal, f"dac_image_{label}_dbc", band.dac_dbc, "dBc"
        yield corner, result.signal, f"image_{label}_dbc", band.output_dbc, "dBc"
        yield corner, result.signal, f"image_{label}_attenuation_db", band.attenuation_db, "dB"
    yield corner, result.signal, "worst_image_dbc", result.worst.output_dbc, "dBc"
    yield corner, result.signal, "evm_pct", result.evm_pct, "%"
    yield corner, result.signal, "evm_db", result.evm_db, "dB"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.record", description="Long modulated record")
    parser.add_argument("corners", nargs="*", help="corners whose model parameters are run")
    parser.add_argument("--butterworth", action="store_true",
                        help="run an analytic Butterworth stand-in instead of the model")
    parser.add_argument("--run", type=pathlib.Path, help="sign-off run whose model bench gives the parameters")
    parser.add_argument("--commit", help="commit that the parameters must carry, HEAD if not given")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--duration", type=float, default=signals.DURATION, help="record length in seconds")
    args = parser.parse_args(argv)

    # Pick the responses
    if args.butterworth:
        if args.corners:
            parser.error("the stand-in has no corners")
        source = f"STAND-IN, not the model: analytic third-order Butterworth at {BUTTERWORTH_HZ / 1e6:g} MHz"
        responses = {"butterworth": butterworth()}
        output = args.output / "butterworth"
    else:
        if not args.corners or args.run is None:
            parser.error("name the run and the corners, or run the stand-in with --butterworth")
        try:
            commit = args.commit or head_commit()
            source = f"model, parameters from the model bench of {args.run} at commit {commit}"
            responses = {corner: model_response(corner, args.run, commit) for corner in args.corners}
        except ImportError as error:
            print(f"record: the model cannot be imported ({error})", file=sys.stderr)
            return 1
        except (FileNotFoundError, ValueError) as error:
            print(f"record: {error}", file=sys.stderr)
            return 1
        output = args.output
    print(f"record: {source}")

    # Run every signal at every corner
    records = signals.records(args.duration)
    results = {}
    for corner, response in responses.items():
        for signal in records:
            print(f"record: {signal.name} at {corner}", flush=True)
            results[corner, signal.name] = measure(signal, response)

    # Write and print the summary
    length = round(spectrum.WINDOW * signals.DAC_RATE * spectrum.OVERSAMPLING)
    resolution = spectrum.density(np.zeros(length), signals.DAC_RATE * spectrum.OVERSAMPLING).resolution_hz
    averages = spectrum.density(np.zeros(records[0].in_phase.size * spectrum.OVERSAMPLING),
                                signals.DAC_RATE * spectrum.OVERSAMPLING).averages
    text = [f"Long modulated record: {source}",
            f"Record {args.duration * 1e3:g} ms at {signals.DAC_RATE / 1e6:g} MS/s, held on a "
            f"{spectrum.OVERSAMPLING}x grid, peak {signals.BACKOFF_DB:g} dB under "
            f"{signals.FULL_SCALE * 1e3:g} mV differential",
            f"Hann window {spectrum.WINDOW * 1e6:g} us, {averages} averages, "
            f"resolution bandwidth {resolution / 1e3:.2f} kHz", ""]
    for (corner, _), result in results.items():
        text += [describe(corner, result), ""]
    for signal in records:
        by_corner = {corner: results[corner, signal.name] for corner in responses}
        corner = worst_corner(by_corner)
        worst = by_corner[corner].worst
        text.append(f"worst for {signal.name}: {worst.name} MHz at {corner}, {worst.output_dbc:.2f} dBc, "
                    f"highest EVM {max(result.evm_pct for result in by_corner.values()):.4f} %")
    output.mkdir(parents=True, exist_ok=True)
    (output / "summary.txt").write_text("\n".join(text) + "\n")
    with open(output / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "signal", "figure", "value", "unit"))
        for (corner, _), result in results.items():
            writer.writerows((c, s, f, f"{v:.6g}", u) for c, s, f, v, u in rows(corner, result))
    print("\n".join(text))
    print(f"record: wrote {output / 'summary.txt'} and {output / 'figures.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
