import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from model import bench, fit, measure, spice
from model.design import DESIGN, Design
from model.filter import BOLTZMANN, Filter, Network
from model.parameters import Amplifier, read, write


# -3 dB of an n-th order Butterworth, below its pole frequency
def butterworth_corner(f0, order):
    return f0 * (10 ** 0.3 - 1) ** (1 / (2 * order))


BARE = Design(dac_capacitance_f=0, wire_input_f=0, wire_ota1_input_f=0, wire_ota1_output_f=0,
              wire_middle_f=0, wire_ota2_input_f=0, wire_output_f=0, load_capacitance_f=0, shunt_ratio=1.0)
# the cap_array unit, 1/108 of C2
UNIT_F = 6.256e-12 / 108
STRONG = Amplifier(gain=1e7, gbw_hz=1e13, p2_hz=1e14, rout_ohm=1e-3, cin_f=1e-18, noise_v=4e-9)


def parameters(**changes):
    base = read(CASES / "model_parameters.json")
    return dataclasses.replace(base, **changes)


def bare_parameters(amplifier=STRONG):
    return parameters(resistor_unit_ohm=2000.0, input_resistor_ohm=1800.0, resistor_end_f=1e-21,
                      input_resistor_end_f=1e-21, capacitor_unit_f=UNIT_F, ota1=amplifier, ota2=amplifier)


def single_pole(freq, pole_hz):
    return 1 / (1 + 1j * np.asarray(freq) / pole_hz)


def pole_corner(pole_hz, reference_hz=measure.REFERENCE_HZ):
    """Where a single pole lies 3 dB below its gain at the reference."""
    ratio = 10 ** 0.3 * (1 + (reference_hz / pole_hz) ** 2) - 1
    return pole_hz * math.sqrt(ratio)


def run_pole_deck(tmp_path, pole_hz, swapped=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / "model_pole.sp").read_text()
    text = text.replace(".param pole_hz=3meg", f".param pole_hz={pole_hz}")
    if swapped:
        buffers = ("e1p outp 0 midp 0 1", "e1n outn 0 midn 0 1")
        if not all(line in text for line in buffers):
            pytest.fail("model_pole.sp has no output buffers to swap")
        text = text.replace(buffers[0], "e1p outn 0 midp 0 1").replace(buffers[1], "e1n outp 0 midn 0 1")
    deck = tmp_path / "pole.sp"
    deck.write_text(text)
    print(f"running the RC pole at {pole_hz:g} Hz, outputs {'swapped' if swapped else 'in order'}")
    spice.run(deck, tmp_path / "pole.log")
    return spice.read_raw(tmp_path / "pole.raw")


# model error against the transistors
@pytest.mark.parametrize("model_hz, transistor_hz", [(4.0e6, 4.2e6), (4.4e6, 4.2e6)])
def test_error_is_magnitude(model_hz, transistor_hz):
    print(f"model {model_hz:g} Hz against {transistor_hz:g} Hz")
    assert measure.error_pct(model_hz, transistor_hz) == pytest.approx(4.7619, rel=1e-4)


@pytest.mark.parametrize("model_hz, transistor_hz", [(4e6, 0.0), (float("nan"), 4e6)])
def test_error_without_reference_refused(model_hz, transistor_hz):
    with pytest.raises(measure.MeasurementError):
        measure.error_pct(model_hz, transistor_hz)


# -3 dB measurement
@pytest.mark.parametrize("pole_hz", [3e6, 1.5e6])
def test_corner_of_single_pole(pole_hz):
    freq = np.logspace(3, 8, 501)
    corner = measure.corner_frequency(freq, single_pole(freq, pole_hz))
    assert corner == pytest.approx(pole_corner(pole_hz), rel=1e-3)
    assert corner == pytest.approx(pole_hz, rel=5e-3)


def test_corner_of_simulated_pole(tmp_path):
    vectors = run_pole_deck(tmp_path, 3e6)
    freq = vectors["frequency"].real
    assert measure.corner_frequency(freq, vectors["response"]) == pytest.approx(3e6, rel=5e-3)
    assert measure.attenuation_db(freq, vectors["response"], 50e6) == pytest.approx(
        10 * math.log10(1 + (50 / 3) ** 2), abs=0.05)


def test_swapped_outputs_refused(tmp_path):
    vectors = run_pole_deck(tmp_path, 3e6, swapped=True)
    freq = vectors["frequency"].real
    with pytest.raises(measure.PolarityError):
        measure.corner_frequency(freq, vectors["response"])
    with pytest.raises(measure.PolarityError):
        measure.attenuation_db(freq, vectors["response"], 50e6)


def test_inverted_response_refused():
    freq = np.logspace(3, 8, 501)
    with pytest.raises(measure.PolarityError):
        measure.corner_frequency(freq, -single_pole(freq, 3e6))
    assert measure.low_frequency_phase(freq, -single_pole(freq, 3e6)) == pytest.approx(180, abs=0.5)


def test_response_without_corner_refused():
    freq = np.logspace(3, 8, 501)
    with pytest.raises(measure.MeasurementError):
        measure.corner_frequency(freq, single_pole(freq, 1e12))


def test_response_out_of_order_refused():
    freq = np.logspace(3, 8, 501)
    with pytest.raises(measure.MeasurementError):
        measure.corner_frequency(freq[::-1], single_pole(freq[::-1], 3e6))


# model against known answers
def test_model_is_butterworth_with_ideal_amplifiers():
    model = Filter(bare_parameters(), BARE, ideal=True)
    f0 = 1 / (2 * math.pi * DESIGN.feedback_units * 2000 * UNIT_F)
    assert model.corner_frequency() == pytest.approx(butterworth_corner(f0, 3), rel=5e-4)
    assert model.gain_error_db() == pytest.approx(0, abs=1e-9)
    assert model.attenuation_db(50e6) == pytest.approx(10 * math.log10(1 + (50e6 / f0) ** 6), abs=0.01)


def test_model_gain_error_of_finite_gain():
    amplifier = dataclasses.replace(STRONG, gain=100.0)
    model = Filter(bare_parameters(amplifier), BARE)
    # noise gain 2 at DC in both stages
    assert model.gain_error_db() == pytest.approx(-40 * math.log10(1 + 2 / 100), abs=1e-3)


def test_model_resistor_noise():
    model = Filter(bare_parameters(), BARE)
    four_kt = 4 * BOLTZMANN * 300.15
    # per side at DC: Rin, Rf, R1 into R3, R2 with a noise gain of 2, R3
    ohms = 1800 + 2000 + 2000 + 4 * 2000 + 2000
    expected = math.sqrt(2 * four_kt * ohms)
    names = ("rin", "rf", "r1", "r2", "r3")
    assert model.input_noise([1e3], only=names)[0] * 1e9 == pytest.approx(expected * 1e9, rel=5e-3)
    rf_only = model.input_noise([1e3], only=("rf",))[0]
    assert rf_only * 1e9 == pytest.approx(math.sqrt(2 * four_kt * 2000) * 1e9, rel=5e-3)


@pytest.mark.parametrize("name", ["ota1", "ota2"])
def test_model_amplifier_noise(name):
    model = Filter(bare_parameters(), BARE)
    noise = model.input_noise([1e3], only=(name,))[0]
    assert noise * 1e9 == pytest.approx(2 * STRONG.noise_v * 1e9, rel=5e-3)


def test_model_corner_shift_of_real_amplifiers():
    # on the prototype's C1, which the shunt ratio trims for the switch parasitics
    model = Filter(parameters(), dataclasses.replace(DESIGN, shunt_ratio=1.0))
    shift = model.corner_frequency() / model.ideal_amplifiers().corner_frequency() - 1
    assert -0.09 < shift < -0.04


# amplifier fit
def amplifier_data(gain, gbw_hz, p2_hz, rout, stage=1):
    freq = np.logspace(3, np.log10(200e6), 107)
    load = Network(parameters()).load_admittance(stage, freq)
    internal = fit.two_pole(freq, gain, gbw_hz, p2_hz)
    return freq, load, internal / (1 + rout * load), 1 / (1 / rout + load)


@pytest.mark.parametrize("stage", [1, 2])
def test_fit_reads_known_amplifier(stage):
    freq, load, loaded, impedance = amplifier_data(700, 60e6, 250e6, 130, stage)
    rout = fit.output_resistance(freq, impedance, load)
    gain, gbw, p2, error_db, error_deg = fit.fit_gain(freq, loaded, load, rout)
    assert rout == pytest.approx(130, rel=1e-6)
    assert gain == pytest.approx(700, rel=5e-3)
    assert gbw == pytest.approx(60e6, rel=5e-3)
    assert p2 == pytest.approx(250e6, rel=5e-3)
    assert error_db < 0.01 and error_deg < 0.1


def test_fit_reads_single_pole_amplifier():
    freq, load, loaded, impedance = amplifier_data(1000, 50e6, fit.P2_MAX_HZ, 100)
    gain, gbw, p2, _, _ = fit.fit_gain(freq, loaded, load, fit.output_resistance(freq, impedance, load))
    assert gain == pytest.approx(1000, rel=5e-3)
    assert gbw == pytest.approx(50e6, rel=5e-3)
    assert gbw / gain == pytest.approx(50e3, rel=5e-3)


@pytest.mark.parametrize("low_db, high_db", [(0.5, 1.5), (1.5, 0.5)])
def test_fit_reports_largest_misfit(low_db, high_db):
    freq, load, loaded, impedance = amplifier_data(700, 60e6, 250e6, 130)
    bumped = loaded.copy()
    bumped[5] *= 10 ** (low_db / 20)
    bumped[95] *= 10 ** (high_db / 20)
    _, _, _, error_db, _ = fit.fit_gain(freq, bumped, load, 130)
    assert error_db == pytest.approx(max(low_db, high_db), abs=0.1)


@pytest.mark.parametrize("bump", [10 ** (4 / 20), np.exp(1j * np.radians(30))])
def test_fit_refuses_misfit_beyond_limit(bump):
    freq, load, loaded, impedance = amplifier_data(700, 60e6, 250e6, 130)
    bumped = loaded.copy()
    bumped[60] *= bump
    with pytest.raises(measure.MeasurementError):
        fit.fit_gain(freq, bumped, load, 130)


def test_fit_refuses_inverted_amplifier():
    freq, load, loaded, _ = amplifier_data(700, 60e6, 250e6, 130)
    with pytest.raises(measure.MeasurementError):
        fit.fit_gain(freq, -loaded, load, 130)


def test_fit_refuses_broken_amplifier():
    freq, load, loaded, _ = amplifier_data(700, 60e6, 250e6, 130)
    broken = loaded * np.where(freq > 1e6, 0.1, 1)
    with pytest.raises(measure.MeasurementError):
        fit.fit_gain(freq, broken, load, 130)


def test_input_capacitance():
    freq = np.logspace(3, 8, 101)
    admittance = 2j * np.pi * freq * 0.6e-12
    assert fit.input_capacitance(freq, admittance) * 1e15 == pytest.approx(600, rel=1e-9)


# simulator output
def good_raw(tmp_path):
    run_pole_deck(tmp_path, 3e6)
    return (tmp_path / "pole.raw").read_text()


def test_raw_truncated_refused(tmp_path):
    text = good_raw(tmp_path)
    broken = tmp_path / "truncated.raw"
    broken.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(spice.OutputError):
        spice.read_raw(broken)


@pytest.mark.parametrize("old, new", [
    ("No. Points:", "No. Pts:"),
    ("Values:", "Valeurs:"),
    ("e+03,", "e+0x,"),
    ("\t1\tresponse", "\t2\tresponse"),
])
def test_raw_garbled_refused(tmp_path, old, new):
    text = good_raw(tmp_path)
    assert old in text
    broken = tmp_path / "garbled.raw"
    broken.write_text(text.replace(old, new, 1))
    with pytest.raises(spice.OutputError):
        spice.read_raw(broken)


def test_raw_extra_point_refused(tmp_path):
    text = good_raw(tmp_path)
    broken = tmp_path / "extra.raw"
    broken.write_text(text + "9999\t1.0e+00,0.0e+00\n\t1.0e+00,0.0e+00\n")
    with pytest.raises(spice.OutputError):
        spice.read_raw(broken)


def test_figures_read():
    text = "noise\nf3db_hz = 4.24e6\nunit_ohm = 2000\n"
    assert spice.figures(text, ("f3db_hz", "unit_ohm")) == {"f3db_hz": 4.24e6, "unit_ohm": 2000.0}


@pytest.mark.parametrize("text", [
    "f3db_hz = 4.24e6\n",
    "f3db_hz = 4.24e6\nunit_ohm = 2k0\n",
    "f3db_hz = 4.24e6\nunit_ohm = nan\n",
    "f3db_hz = 4.24e6\nunit_ohm = 2000\nunit_ohm = 2000\n",
])
def test_figures_garbled_refused(text):
    with pytest.raises(spice.OutputError):
        spice.figures(text, ("f3db_hz", "unit_ohm"))


def test_failed_run_refused(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nac dec 10 1k 1meg\n"
                    "meas ac x find v(b) at=1k\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "broken.log")


# parameters file
def test_parameters_round_trip(tmp_path):
    original = parameters()
    write(original, tmp_path / "parameters.json")
    assert read(tmp_path / "parameters.json") == original


def test_parameters_truncated_refused(tmp_path):
    text = (CASES / "model_parameters.json").read_text()
    path = tmp_path / "parameters.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        read(path)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("capacitor_unit_f"),
    lambda data: data["ota2"].pop("gbw_hz"),
    lambda data: data.update(resistor_unit_ohm="2k"),
    lambda data: data.update(capacitor_unit_f=-1.4e-12),
    lambda data: data["ota1"].update(gain=float("nan")),
    lambda data: data.update(extra=1.0),
])
def test_parameters_garbled_refused(tmp_path, change):
    data = json.loads((CASES / "model_parameters.json").read_text())
    change(data)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        read(path)


# bench
def test_bench_takes_extracted_ota2():
    assert bench.check_extracted(CASES / "model_ota2_extracted.spice") == 2
    with pytest.raises(bench.BenchError):
        bench.check_extracted(CASES / "model_ota2_schematic.spice")


@pytest.mark.parametrize("stage", [1, 2])
def test_bench_reads_stand_in_amplifier(tmp_path, stage):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    header.write_text("* stand-in corner\n.temp 27\n.param vdd=1.2\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "model_standin_cells.spice")}
    units = parameters(resistor_unit_ohm=2000.0, input_resistor_ohm=1800.0, resistor_end_f=1e-21,
                       input_resistor_end_f=1e-21, capacitor_unit_f=1.459e-12 / 27)
    amplifier, found = bench.measure_amplifier(stage, tmp_path, environment, Network(units))
    four_kt = 4 * BOLTZMANN * 300.15
    assert amplifier.gain == pytest.approx(1000, rel=5e-3)
    assert amplifier.gbw_hz == pytest.approx(50e6, rel=5e-3)
    assert amplifier.rout_ohm == pytest.approx(120, rel=5e-3)
    assert amplifier.cin_f * 1e15 == pytest.approx(500, rel=5e-3)
    assert amplifier.noise_v * 1e9 == pytest.approx(math.sqrt(four_kt / 1e8) / 1e-5 * 1e9, rel=0.01)
    assert found["power_mw"] == pytest.approx(1.2, rel=1e-3)
    assert found["out_cm_mv"] == pytest.approx(0, abs=0.01)


def test_bench_outside_signoff_refused():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=CASES.parent.parent,
                            env=environment, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert " = " not in result.stdout


# measured plate capacitance to ground
ZERO_PLATES = {"cf_top": 0.0, "cf_bottom": 0.0, "c2_top": 0.0, "c2_bottom": 0.0, "c1_side": 0.0}


def test_side_capacitance_counts_as_half_in_c1():
    # 2 pF from each X node to ground is 1 pF more across X+ and X- for a differential signal
    plates = {code: dict(ZERO_PLATES, c1_side=2e-12) for code in range(32)}
    measured = Filter(bare_parameters(), BARE, ideal=True, parasitics=plates)
    wider = Filter(bare_parameters(), dataclasses.replace(BARE, shunt_units=BARE.shunt_units + 1e-12 / UNIT_F),
                   ideal=True)
    print(f"{measured.corner_frequency():.1f} Hz against {wider.corner_frequency():.1f} Hz")
    assert measured.corner_frequency() == pytest.approx(wider.corner_frequency(), rel=1e-6)
    plain = Filter(bare_parameters(), BARE, ideal=True)
    assert abs(measured.response([4e6])[0]) != pytest.approx(abs(plain.response([4e6])[0]), rel=1e-3)


def test_virtual_ground_plates_need_finite_gain():
    # with ideal amplifiers a capacitor on a virtual ground carries no current
    plates = {code: dict(ZERO_PLATES, cf_top=10e-12, c2_top=3e-12) for code in range(32)}
    measured = Filter(bare_parameters(), BARE, ideal=True, parasitics=plates)
    plain = Filter(bare_parameters(), BARE, ideal=True, parasitics={code: ZERO_PLATES for code in range(32)})
    assert measured.corner_frequency() == pytest.approx(plain.corner_frequency(), rel=1e-6)


def test_plates_follow_the_code():
    plates = {code: dict(ZERO_PLATES, c1_side=code * 0.2e-12) for code in range(32)}
    model = Filter(bare_parameters(), BARE, ideal=True, parasitics=plates)
    plain = Filter(bare_parameters(), BARE, ideal=True, parasitics={code: ZERO_PLATES for code in range(32)})
    rise = model.at_code(31).network.c_x - model.at_code(0).network.c_x
    plain_rise = plain.at_code(31).network.c_x - plain.at_code(0).network.c_x
    assert rise - plain_rise == pytest.approx(6.2e-12)
