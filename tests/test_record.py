"""Long record measures"""
import csv
import json
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Import the model package from this checkout
sys.path.insert(0, str(ROOT))

from model import record, signals, spectrum  # noqa: E402

RATE = signals.DAC_RATE * spectrum.OVERSAMPLING


def flat(freq_hz):
    return np.ones(freq_hz.shape)


def band_db(spectrum_, low, high, reference_low, reference_high):
    return 10 * np.log10(spectrum.band_power(spectrum_, low, high)
                         / spectrum.band_power(spectrum_, reference_low, reference_high))


# spectrum measure
def test_tone_power_in_band():
    time = np.arange(round(1e-3 * RATE)) / RATE
    amplitude = 0.2
    expected = 10 * np.log10(amplitude ** 2 / 2)
    for scale in (1, 2):
        tone = scale * amplitude * np.sin(2 * np.pi * 10.1234e6 * time + 0.7)
        reading = 10 * np.log10(spectrum.band_power(spectrum.density(tone, RATE), 9e6, 11e6))
        print(f"tone of {scale * amplitude} V reads {reading:.3f} dBV, expected {expected:.3f} dBV")
        if scale == 1:
            assert reading == pytest.approx(expected, abs=0.1)
        else:
            assert reading - expected == pytest.approx(6.02, abs=0.1)
    leak = spectrum.band_power(spectrum.density(tone, RATE), 20e6, 30e6)
    assert 10 * np.log10(leak) < expected - 100


def test_window_and_averages():
    measured = spectrum.density(np.zeros(round(4e-3 * RATE)), RATE)
    assert measured.averages == 39
    assert measured.resolution_hz == pytest.approx(7.5e3, rel=1e-3)
    with pytest.raises(ValueError):
        spectrum.density(np.zeros(round(150e-6 * RATE)), RATE)


def test_band_outside_spectrum():
    measured = spectrum.density(np.zeros(round(1e-3 * RATE)), RATE)
    with pytest.raises(ValueError):
        spectrum.band_power(measured, 240e6, 260e6)
    with pytest.raises(ValueError):
        spectrum.band_power(measured, 2e6, 1e6)


# zero-order hold
@pytest.mark.parametrize("tone_hz", [1e6, 3e6])
@pytest.mark.parametrize("edge_s", [0, spectrum.EDGE])
def test_hold_image_sinc(tone_hz, edge_s):
    samples = np.sin(2 * np.pi * tone_hz * np.arange(50000) / signals.DAC_RATE)
    held, _ = spectrum.hold_and_filter(samples, flat, edge_s=edge_s)
    measured = spectrum.density(held, RATE)
    for image_hz in (signals.DAC_RATE - tone_hz, signals.DAC_RATE + tone_hz):
        reading = band_db(measured, image_hz - 0.5e6, image_hz + 0.5e6, tone_hz - 0.5e6, tone_hz + 0.5e6)
        expected = 20 * np.log10(tone_hz / image_hz)
        print(f"image at {image_hz / 1e6:g} MHz of {tone_hz / 1e6:g} MHz: {reading:.3f} dB, sinc {expected:.3f} dB")
        assert reading == pytest.approx(expected, abs=0.1)


# image bands of a record
def tone(freq_hz, duration=1e-3):
    """A complex tone inside a 1 MHz band, I and Q each a real tone."""
    time = np.arange(round(duration * signals.DAC_RATE)) / signals.DAC_RATE
    return signals.Signal("tone", "tone", 0.2 * np.cos(2 * np.pi * freq_hz * time),
                          0.2 * np.sin(2 * np.pi * freq_hz * time), 1e6, 1)


def by_name(result):
    return {band.name: band for band in result.bands}


def test_image_bands_hold_sinc():
    bands = by_name(record.measure(tone(0.5e6), flat))
    for name, image_hz in (("49-50", 49.5e6), ("50-51", 50.5e6), ("99-100", 99.5e6)):
        expected = 20 * np.log10(abs(spectrum.hold_response(image_hz) / spectrum.hold_response(0.5e6)))
        print(f"{name} MHz at the DAC: {bands[name].dac_dbc:.3f} dBc, hold's sinc ratio {expected:.3f} dB")
        assert bands[name].dac_dbc == pytest.approx(expected, abs=0.02)
        assert bands[name].attenuation_db == pytest.approx(0, abs=1e-6)


def test_image_bands_butterworth():
    response = record.butterworth()
    bands = by_name(record.measure(tone(0.5e6), response))
    level = 20 * np.log10(abs(response(np.array([0.5e6, 49.5e6]))))
    sinc = 20 * np.log10(abs(spectrum.hold_response(49.5e6) / spectrum.hold_response(0.5e6)))
    print(f"49-50 MHz: {bands['49-50'].attenuation_db:.3f} dB of attenuation, |H| {level[1]:.3f} dB")
    assert bands["49-50"].attenuation_db == pytest.approx(-level[1], abs=0.02)
    assert bands["49-50"].output_dbc == pytest.approx(sinc + level[1] - level[0], abs=0.02)


@pytest.mark.parametrize("cut", ["below", "above"])
def test_image_sidebands_told_apart(cut):
    def step(freq_hz):
        passed = freq_hz < 50e6 if cut == "above" else freq_hz >= 50e6
        return np.where(passed, 1.0, 0.01)

    bands = by_name(record.measure(tone(0.3e6), step))
    lower, upper = bands["49-50"].attenuation_db, bands["50-51"].attenuation_db
    print(f"response cut {cut} 50 MHz: lower sideband {lower:.2f} dB, upper {upper:.2f} dB")
    expected = (0, 40) if cut == "above" else (40, 0)
    assert (lower, upper) == pytest.approx(expected, abs=0.05)


# error vector magnitude
def band_limited_noise(rng, count, rate, band_hz):
    freq = np.fft.fftfreq(count, 1 / rate)
    noise = rng.standard_normal(count) + 1j * rng.standard_normal(count)
    return np.fft.ifft(np.fft.fft(noise) * (np.abs(freq) <= band_hz))


@pytest.mark.parametrize("error_pct", [1.0, 2.0])
def test_evm_known_error(error_pct):
    rng = np.random.default_rng(11)
    count, rate, band = 2 ** 16, 50e6, 2e6
    reference = band_limited_noise(rng, count, rate, band)
    error = band_limited_noise(rng, count, rate, band)

    # Make the error orthogonal to the reference and set its size
    error -= np.vdot(reference, error) / np.vdot(reference, reference) * reference
    error *= error_pct / 100 * np.linalg.norm(reference) / np.linalg.norm(error)

    # Apply a gain and a delay that the measure must remove
    freq = np.fft.fftfreq(count, 1 / rate)
    measured = np.fft.ifft(spectrum.delayed(np.fft.fft(reference + error), freq, 37.3e-9)) * 0.8 * np.exp(0.3j)
    ratio, gain, delay = spectrum.error_vector_magnitude(reference, measured, rate, band)
    print(f"EVM {100 * ratio:.4f} % for {error_pct} %, gain {abs(gain):.4f}, delay {delay * 1e9:.2f} ns")
    assert 100 * ratio == pytest.approx(error_pct, rel=0.1)
    assert abs(gain) == pytest.approx(0.8, rel=1e-3)
    assert delay == pytest.approx(37.3e-9, abs=0.5e-9)


@pytest.mark.parametrize("make", [lambda: signals.gfsk(2e6, 1e-3), lambda: signals.dpsk8(1e-3)])
def test_unfiltered_path(make):
    signal = make()
    result = record.measure(signal, flat)
    print(f"{signal.name} unfiltered: EVM {result.evm_pct:.2e} %")
    assert result.evm_pct < 1e-4
    assert all(abs(band.attenuation_db) < 1e-6 for band in result.bands)
    assert all(band.dac_dbc == pytest.approx(band.output_dbc, abs=1e-6) for band in result.bands)


def test_gain_and_delay_removed():
    signal = signals.gfsk(1e6, 1e-3)
    result = record.measure(signal, lambda freq: 0.5 * np.exp(-2j * np.pi * freq * 100e-9))
    print(f"half gain and 100 ns: EVM {result.evm_pct:.2e} %, {result.gain_db:.3f} dB, {result.delay_ns:.3f} ns")
    assert result.evm_pct < 1e-4
    assert result.gain_db == pytest.approx(-6.02, abs=0.01)
    assert result.delay_ns == pytest.approx(100, abs=0.01)
    assert all(band.attenuation_db == pytest.approx(6.02, abs=0.01) for band in result.bands)


# signals
@pytest.mark.parametrize("bit_rate, deviation", [(1e6, 250e3), (2e6, 500e3)])
def test_gfsk_deviation(bit_rate, deviation):
    signal = signals.gfsk(bit_rate, 1e-3)
    baseband = signal.in_phase + 1j * signal.quadrature
    frequency = np.angle(baseband[1:] * np.conj(baseband[:-1])) * signals.DAC_RATE / (2 * np.pi)
    print(f"GFSK {bit_rate / 1e6:g} Mb/s: peak deviation {np.max(np.abs(frequency)) / 1e3:.1f} kHz")
    assert np.max(np.abs(frequency)) == pytest.approx(deviation, rel=0.01)

    # Check that the phase closes over the record
    assert abs(np.angle(baseband[0] * np.conj(baseband[-1]))) * signals.DAC_RATE / (2 * np.pi) < deviation


def test_dpsk8_steps():
    signal = signals.dpsk8(1e-3)
    freq = np.fft.fftfreq(signal.in_phase.size, 1 / signals.DAC_RATE)
    baseband = signal.in_phase + 1j * signal.quadrature
    symbols = np.fft.ifft(np.fft.fft(baseband) * signal.matched(freq))[::signal.stride]
    steps = np.angle(symbols[1:] * np.conj(symbols[:-1]))
    offsets = np.angle(np.exp(8j * steps)) / 8
    assert np.max(np.abs(offsets)) < 1e-6
    assert np.std(np.abs(symbols)) < 1e-6 * np.mean(np.abs(symbols))
    assert max(np.max(np.abs(signal.in_phase)), np.max(np.abs(signal.quadrature))) == pytest.approx(
        signals.FULL_SCALE * 10 ** (-signals.BACKOFF_DB / 20))


def test_butterworth_stand_in():
    response = record.butterworth()(np.array([1e3, 4.24e6, 50e6]))
    levels = 20 * np.log10(np.abs(response))
    assert levels[0] == pytest.approx(0, abs=1e-6)
    assert levels[1] == pytest.approx(-3.01, abs=0.01)
    assert levels[2] == pytest.approx(-10 * np.log10(1 + (50 / 4.24) ** 6), abs=0.01)


# garbled inputs
@pytest.mark.parametrize("case", ["record_parameters_truncated.json", "record_parameters_garbled.json"])
def test_bad_parameters(case):
    with pytest.raises(ValueError):
        record.check_parameters(CASES / case)


COMMIT = "1111111111111111111111111111111111111111"


def test_missing_parameters(tmp_path):
    with pytest.raises(FileNotFoundError):
        record.collect("tt", tmp_path / "run", COMMIT)
    with pytest.raises(ValueError):
        record.check_parameters(tmp_path / "parameters.json")


def run_folder(run, corner):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    return folder / "parameters.json"


def test_collect_reads_the_named_run(tmp_path):
    run = tmp_path / "build/signoff/txfilter"
    path = run_folder(run, "tt")
    shutil.copyfile(CASES / "record_parameters_minimal.json", path)
    assert record.collect("tt", run, COMMIT) == path
    with pytest.raises(FileNotFoundError):
        record.collect("ss_hot", run, COMMIT)

    # A file of another run is never taken, and nothing is kept once the run is gone
    other = tmp_path / "build/signoff/txfilter.sim.model"
    shutil.copyfile(CASES / "record_parameters_minimal.json", run_folder(other, "ss_hot"))
    with pytest.raises(FileNotFoundError):
        record.collect("ss_hot", run, COMMIT)
    shutil.rmtree(run)
    with pytest.raises(FileNotFoundError):
        record.collect("tt", run, COMMIT)


def test_collect_refuses_another_corner(tmp_path):
    run = tmp_path / "run"
    shutil.copyfile(CASES / "record_parameters_minimal.json", run_folder(run, "ss_hot"))
    with pytest.raises(ValueError, match="corner"):
        record.collect("ss_hot", run, COMMIT)


@pytest.mark.parametrize("stamp", ["2222222222222222222222222222222222222222", COMMIT + "-dirty", None])
def test_collect_refuses_a_stale_file(tmp_path, stamp):
    run = tmp_path / "run"
    data = json.loads((CASES / "record_parameters_minimal.json").read_text())
    if stamp is None:
        del data["commit"]
    else:
        data["commit"] = stamp
    run_folder(run, "tt").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="commit"):
        record.collect("tt", run, COMMIT)


def test_record_refuses_a_file_older_than_head(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copyfile(CASES / "record_parameters_minimal.json", run_folder(run, "tt"))
    head = record.head_commit()
    print(f"HEAD is {head}")
    assert head != COMMIT
    assert record.main(["--run", str(run), "--output", str(tmp_path / "record"), "tt"]) == 1
    assert "commit" in capsys.readouterr().err


def test_collect_refuses_a_truncated_run(tmp_path):
    shutil.copyfile(CASES / "record_parameters_truncated.json", run_folder(tmp_path / "run", "tt"))
    with pytest.raises(ValueError):
        record.collect("tt", tmp_path / "run", COMMIT)


def test_bad_records():
    signal = signals.gfsk(1e6, 1e-3)
    broken = signals.gfsk(1e6, 1e-3)
    broken.in_phase = broken.in_phase.copy()
    broken.in_phase[123] = np.nan
    with pytest.raises(ValueError):
        record.measure(broken, flat)

    # Cut the record under one window
    short = signals.gfsk(1e6, 1e-4)
    with pytest.raises(ValueError):
        record.measure(short, flat)

    # Shorten Q
    signal.quadrature = signal.quadrature[:-10]
    with pytest.raises(ValueError):
        record.measure(signal, flat)


@pytest.mark.parametrize("response", [lambda freq: np.ones(freq.size - 1),
                                      lambda freq: np.where(freq > 60e6, np.nan, 1.0)])
def test_bad_response(response):
    with pytest.raises(ValueError):
        record.measure(signals.gfsk(1e6, 1e-3), response)


# worst-case picks
def bands(*levels):
    return [record.Band(f"band{index}", 0, 1, -40, level, 60) for index, level in enumerate(levels)]


def test_worst_band_both_orders():
    assert record.worst_band(bands(-90.0, -70.0)).output_dbc == -70.0
    assert record.worst_band(bands(-70.0, -90.0)).output_dbc == -70.0
    with pytest.raises(ValueError):
        record.worst_band([])


def test_worst_corner_both_orders():
    def result(level):
        return record.Result("gfsk_1m", "", 1e6, -9, 0.01, 75, 0, bands(-100.0, level))

    assert record.worst_corner({"tt": result(-95.0), "ff_hot": result(-80.0)}) == "ff_hot"
    assert record.worst_corner({"ff_hot": result(-80.0), "tt": result(-95.0)}) == "ff_hot"
    assert record.worst_corner({"tt": result(-80.0), "ff_hot": result(-95.0)}) == "tt"
    with pytest.raises(ValueError):
        record.worst_corner({})


def test_cached_response():
    calls = []

    def counted(freq_hz):
        calls.append(freq_hz.size)
        return np.full(freq_hz.shape, 0.5)

    cached = record.Cached(counted)
    for _ in range(3):
        assert np.all(cached(np.linspace(0, 1e6, 11)) == 0.5)
    cached(np.linspace(0, 1e6, 21))
    assert calls == [11, 21]


# the record's model is the model bench's
def bench_run(run, parameters, plates, freq):
    """The model bench's files for one corner, with a stand-in for the transistors' response."""
    from model import bench, measure
    from model.filter import Filter

    folder = run / "spec" / "model" / parameters.corner
    folder.mkdir(parents=True)
    bench.save(folder, parameters, plates)
    transistors = Filter(parameters).response(freq)
    bench.compare(folder, parameters, plates, freq, transistors, measure.corner_frequency(freq, transistors))
    with open(folder / "responses.csv") as file:
        rows = list(csv.DictReader(file))
    return {name: np.array([float(row[name]) for row in rows]) for name in ("freq_hz", "model_db", "model_deg")}


def test_record_response_is_the_model_bench_response(tmp_path):
    from model.filter import Filter
    from model.parameters import read, read_plates

    path = CASES / "model_parameters.json"
    parameters, plates = read(path), read_plates(path)
    freq = np.logspace(3, np.log10(250e6), 301)
    written = bench_run(tmp_path / "run", parameters, plates, freq)
    response = record.model_response(parameters.corner, tmp_path / "run", parameters.commit)(written["freq_hz"])
    level = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    print(f"largest difference from the model bench: {np.max(np.abs(level - written['model_db'])):.2e} dB, "
          f"{np.max(np.abs(phase - written['model_deg'])):.2e} deg")
    assert level == pytest.approx(written["model_db"], abs=1e-5)
    assert phase == pytest.approx(written["model_deg"], abs=1e-4)

    # Without its plates the model reads far off the bench's, so the comparison above can tell.
    plain = 20 * np.log10(np.abs(Filter(parameters).response(written["freq_hz"])))
    print(f"without plates: {np.max(np.abs(plain - written['model_db'])):.3f} dB off")
    assert np.max(np.abs(plain - written["model_db"])) > 0.3


def plates_case(change):
    data = json.loads((CASES / "model_parameters.json").read_text())
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.pop("plates"),
    lambda data: data["plates"].pop("13"),
    lambda data: data["plates"].update({"32": data["plates"]["0"]}),
    lambda data: data["plates"]["13"].pop("c1_side"),
    lambda data: data["plates"]["13"].update(c1_side=-1e-12),
    lambda data: data["plates"]["31"].update(cf_top=float("nan")),
    lambda data: data["plates"]["0"].update(cf_top="1p"),
    lambda data: data.update(plates=[1e-12] * 32),
])
def test_record_refuses_missing_or_garbled_plates(tmp_path, change):
    data = plates_case(change)
    run_folder(tmp_path / "run", "tt").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="plate"):
        record.model_response("tt", tmp_path / "run", data["commit"])


def test_record_run_stops_without_plates(tmp_path, capsys):
    data = plates_case(lambda data: data.pop("plates"))
    run_folder(tmp_path / "run", "tt").write_text(json.dumps(data))
    arguments = ["--run", str(tmp_path / "run"), "--commit", data["commit"], "--output", str(tmp_path / "record"), "tt"]
    assert record.main(arguments) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "plate" in error
    assert not (tmp_path / "record").exists()
