import dataclasses
import math
import warnings

import numpy as np
import pytest

from conftest import CASES
from model import iq
from model.design import DESIGN, Design
from model.filter import ELEMENTS, Filter
from model.parameters import Amplifier, read, read_plates

BARE = Design(dac_capacitance_f=0, wire_input_f=0, wire_ota1_input_f=0, wire_ota1_output_f=0,
              wire_middle_f=0, wire_ota2_input_f=0, wire_output_f=0, load_capacitance_f=0, shunt_ratio=1.0)
UNIT_F = 6.256e-12 / 108
STRONG = Amplifier(gain=1e7, gbw_hz=1e13, p2_hz=1e14, rout_ohm=1e-3, cin_f=1e-18, noise_v=4e-9)


def bare_filter():
    base = read(CASES / "model_parameters.json")
    parameters = dataclasses.replace(base, resistor_unit_ohm=2000.0, input_resistor_ohm=1800.0,
                                     resistor_end_f=1e-21, input_resistor_end_f=1e-21, capacitor_unit_f=UNIT_F,
                                     ota1=STRONG, ota2=STRONG)
    return Filter(parameters, BARE, ideal=True)


def case_filter():
    path = CASES / "model_parameters.json"
    return Filter(read(path), parasitics=read_plates(path))


def hand_response(freq_hz, scales):
    """Ideal lossy integrator and MFB biquad, from the DAC EMF, with the bare network's values."""
    k = dict.fromkeys(ELEMENTS, 1.0) | scales
    s = 2j * np.pi * np.asarray(freq_hz)
    rin, rf, r1, r2, r3 = 1800 * k["rin"], 2000 * k["rf"], 2000 * k["r1"], 2000 * k["r2"], 2000 * k["r3"]
    cf = BARE.feedback_units * UNIT_F * k["cf"]
    c2 = BARE.biquad_feedback_units * UNIT_F * k["c2"]
    cx = 2 * BARE.shunt_units * UNIT_F * k["c1"]
    first = -(rf / (BARE.dac_resistance_ohm + rin)) / (1 + s * rf * cf)
    second = -(r3 / r1) / (1 + s * c2 * r2 * r3 * (1 / r1 + 1 / r2 + 1 / r3) + s ** 2 * cx * c2 * r2 * r3)
    return first * second


# sideband suppression
def test_equal_channels_give_infinite_suppression():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert iq.sideband_suppression_db(1.0, 0.0) == math.inf
        gain, phase = iq.difference([0.3 + 0.1j, -0.2j], [0.3 + 0.1j, -0.2j])
        assert iq.suppression_of_difference(gain, phase).tolist() == [math.inf, math.inf]


@pytest.mark.parametrize("gain_ratio", [1.01, 1 / 1.01])
def test_gain_error_alone(gain_ratio):
    reading = iq.sideband_suppression_db(gain_ratio, 0.0)
    print(f"gain ratio {gain_ratio:.5f}: {reading:.3f} dB")
    assert reading == pytest.approx(20 * math.log10(2.01 / 0.01), abs=1e-6)
    assert reading == pytest.approx(46.0, abs=0.1)


@pytest.mark.parametrize("phase_deg, expected_db", [(1.0, 41.18), (-1.0, 41.18), (2.0, 35.16)])
def test_phase_error_alone(phase_deg, expected_db):
    reading = iq.sideband_suppression_db(1.0, phase_deg)
    print(f"phase {phase_deg} deg: {reading:.3f} dB")
    assert reading == pytest.approx(expected_db, abs=0.01)
    assert reading == pytest.approx(20 * math.log10(1 / math.tan(math.radians(abs(phase_deg)) / 2)), abs=1e-9)


def test_small_errors_add_in_power():
    # textbook approximation 4/(e^2 + p^2) for small errors
    gain_error, phase = 0.005, math.radians(0.5)
    reading = iq.sideband_suppression_db(1 + gain_error, math.degrees(phase))
    assert reading == pytest.approx(10 * math.log10(4 / (gain_error ** 2 + phase ** 2)), abs=0.02)
    assert iq.suppression_of_difference(20 * math.log10(1.01), 0.0) == pytest.approx(46.06, abs=0.01)


@pytest.mark.parametrize("gain_ratio, phase_deg", [
    (-1.01, 0.0), (0.0, 0.0), (float("nan"), 0.0), (float("inf"), 0.0), (1.01, float("nan")),
    (1.01, float("inf")), (np.array([1.01, -1.0]), 0.0)])
def test_garbled_suppression_refused(gain_ratio, phase_deg):
    with pytest.raises(ValueError):
        iq.sideband_suppression_db(gain_ratio, phase_deg)


@pytest.mark.parametrize("first, second", [
    ([1.0, 0.5j], [1.0]), ([1.0, np.nan], [1.0, 0.5]), ([1.0, 0.0], [1.0, 0.5]), ([1.0, 0.5], [np.inf, 0.5])])
def test_garbled_responses_refused(first, second):
    with pytest.raises(ValueError):
        iq.difference(first, second)


def test_difference_sign():
    # Q 1 dB above and 2 deg ahead of I
    first = np.array([0.5 - 0.2j])
    second = first * 10 ** (1 / 20) * np.exp(1j * math.radians(2))
    gain, phase = iq.difference(first, second)
    assert gain[0] == pytest.approx(1.0, abs=1e-9)
    assert phase[0] == pytest.approx(2.0, abs=1e-9)


# one element changed by 1 % in one channel
@pytest.mark.parametrize("freq_hz", [1e6, 2e6])
@pytest.mark.parametrize("element", ELEMENTS)
def test_one_element_against_transfer_function(element, freq_hz):
    model = bare_filter()
    gain, phase = iq.channel_difference(model, {}, {element: 1.01}, freq_hz)
    expected_gain, expected_phase = iq.difference(hand_response(freq_hz, {}), hand_response(freq_hz, {element: 1.01}))
    print(f"{element} +1 % at {freq_hz / 1e6:g} MHz: {gain[0]:+.5f} dB {phase[0]:+.5f} deg, "
          f"by hand {expected_gain:+.5f} dB {expected_phase:+.5f} deg")
    assert gain[0] == pytest.approx(expected_gain, rel=2e-3, abs=1e-6)
    assert phase[0] == pytest.approx(expected_phase, rel=2e-3, abs=1e-5)


def test_input_resistor_moves_gain_alone():
    # the 200 ohm DAC source is in series with Rin, so 1 % on Rin is 0.9 % of gain and no phase
    gain, phase = iq.channel_difference(bare_filter(), {}, {"rin": 1.01}, [1e6, 2e6])
    assert gain == pytest.approx([-20 * math.log10(1 + 0.01 * 1800 / 2000)] * 2, abs=1e-5)
    assert phase == pytest.approx([0, 0], abs=1e-5)


def test_real_amplifiers_near_ideal():
    # at 1 MHz the amplifiers change a resistor's effect only a little
    model = case_filter()
    gain, phase = iq.channel_difference(model, {}, {"r2": 1.01}, 1e6)
    ideal_gain, ideal_phase = iq.channel_difference(model.ideal_amplifiers(), {}, {"r2": 1.01}, 1e6)
    print(f"r2 +1 %: {gain[0]:+.5f} dB {phase[0]:+.4f} deg, ideal {ideal_gain[0]:+.5f} dB {ideal_phase[0]:+.4f} deg")
    assert gain[0] == pytest.approx(ideal_gain[0], rel=0.2)
    assert phase[0] == pytest.approx(ideal_phase[0], rel=0.2)


@pytest.mark.parametrize("scales", [{"r4": 1.01}, {"r2": -1.0}, {"c1": float("nan")}, {"cf": 0.0}, {"rf": "1.01"}])
def test_garbled_scales_refused(scales):
    with pytest.raises(ValueError):
        iq.channel_difference(bare_filter(), {}, scales, 1e6)


# mismatch draw
def test_kit_mismatch_by_size():
    assert iq.resistor_sigma(2.0, 15.2) == pytest.approx(0.0030, rel=1e-9)
    assert iq.resistor_sigma(3.0, 22.8) == pytest.approx(0.0020, rel=1e-9)
    assert iq.resistor_sigma(1.0, 15.2) == pytest.approx(0.0030 * math.sqrt(2), rel=1e-9)
    assert iq.capacitor_unit_sigma(6.0) == pytest.approx(0.01 / 6, rel=1e-9)
    with pytest.raises(ValueError):
        iq.resistor_sigma(-2.0, 15.2)
    with pytest.raises(ValueError):
        iq.capacitor_unit_sigma(float("nan"))


def test_draw_matches_linear_sum():
    model = case_filter()
    found = iq.expected_mismatch(model, draws=1500)

    # sensitivities by 1 % steps, and each element's sigma in the half circuit by hand
    resistor = iq.resistor_sigma(DESIGN.resistor_width_um, DESIGN.resistor_length_um) / math.sqrt(2)
    unit = iq.capacitor_unit_sigma(DESIGN.capacitor_side_um)
    sigmas = {"rin": iq.resistor_sigma(DESIGN.resistor_width_um, DESIGN.input_resistor_length_um) / math.sqrt(2),
              "rf": resistor, "r1": resistor, "r2": resistor, "r3": resistor,
              "cf": unit / math.sqrt(2 * DESIGN.feedback_units), "c2": unit / math.sqrt(2 * DESIGN.biquad_feedback_units),
              "c1": unit / math.sqrt(DESIGN.shunt_units)}
    gain_sum, phase_sum = np.zeros(2), np.zeros(2)
    for name, sigma in sigmas.items():
        gain, phase = iq.channel_difference(model, {}, {name: 1.01}, iq.BUDGET_HZ)
        gain_sum += (gain / 0.01 * sigma) ** 2
        phase_sum += (phase / 0.01 * sigma) ** 2

    # I and Q each drawn, so the difference carries twice the variance
    expected_gain, expected_phase = np.sqrt(2 * gain_sum), np.sqrt(2 * phase_sum)
    print(f"gain sigma {found['gain_sigma_db']} dB against {expected_gain} dB, "
          f"phase sigma {found['phase_sigma_deg']} deg against {expected_phase} deg")
    assert found["gain_sigma_db"] == pytest.approx(expected_gain, rel=0.08)
    assert found["phase_sigma_deg"] == pytest.approx(expected_phase, rel=0.08)


def test_draw_seed_fixed():
    model = case_filter()
    first = iq.expected_mismatch(model, draws=20)
    again = iq.expected_mismatch(model, draws=20)
    other = iq.expected_mismatch(model, draws=20, seed=iq.SEED + 1)
    assert np.array_equal(first["gain_db"], again["gain_db"])
    assert not np.array_equal(first["gain_db"], other["gain_db"])
    with pytest.raises(ValueError):
        iq.expected_mismatch(model, draws=1)


def test_share_below_limit_of_gain_spread():
    # a gain error beyond 20 log10(1.01/0.99) = 0.174 dB alone takes a pair under 40 dB
    rng = np.random.default_rng(5)
    for sigma_db in (0.07, 0.05):
        gains = np.repeat(rng.normal(0, sigma_db, (4000, 1)), 2, axis=1)
        share = iq.share_below(gains, np.zeros_like(gains) + rng.normal(0, 1e-6, gains.shape), rng)
        expected = math.erfc(20 * math.log10(1.01 / 0.99) / sigma_db / math.sqrt(2))
        print(f"gain sigma {sigma_db} dB: {100 * share:.3f} % under 40 dB, {100 * expected:.3f} % by hand")
        assert share == pytest.approx(expected, rel=0.15)
    with pytest.raises(ValueError):
        iq.share_below(np.array([[0.01, np.nan]]), np.zeros((1, 2)), rng)
