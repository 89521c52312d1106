import cmath
import math
import pathlib
import tomllib

import pytest

from conftest import BenchFailed

BOLTZMANN = 1.380649e-23
POLE = dict(pole_hz=4e6, ota1_gain=1000, ota2_gain=316.2278, offset_v=0, cubic=0, shift=0, sign=1,
            tail1_ua=200, tail2_ua=200)
CONFIG = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "txfilter.toml"


def pole(f, pole_hz):
    """Stand-in response: the DAC's 200 ohm and 1 pF, then one RC pole."""
    s = 2j * math.pi * f
    return 1 / (1 + s * 200 * 1e-12) / (1 + s / (2 * math.pi * pole_hz))


def db(x):
    return 20 * math.log10(abs(x))


# ac bench
def test_ac_single_pole(bench):
    figures = bench("ac", "pole_filter.sp", **POLE)
    assert figures["gain_db"] == pytest.approx(0, abs=0.01)
    assert figures["f3db_mhz"] == pytest.approx(4.0, rel=0.005)
    assert figures["atten_50m_db"] == pytest.approx(-db(pole(50e6, 4e6) / pole(10e3, 4e6)), abs=0.05)
    assert figures["phase_lf_deg"] == pytest.approx(0, abs=1)
    assert figures["ota1_gain_db"] == pytest.approx(60, abs=0.05)
    assert figures["ota2_gain_db"] == pytest.approx(50, abs=0.05)


def test_ac_halved_pole(bench):
    figures = bench("ac", "pole_filter.sp", **{**POLE, "pole_hz": 2e6})
    assert figures["f3db_mhz"] == pytest.approx(2.0, rel=0.01)


def test_ac_swapped_outputs(bench):
    figures = bench("ac", "pole_filter.sp", **{**POLE, "sign": -1})
    assert abs(figures["phase_lf_deg"]) == pytest.approx(180, abs=1)


def test_ac_no_corner_fails(bench):
    with pytest.raises(BenchFailed):
        bench("ac", "pole_filter.sp", **{**POLE, "pole_hz": 1e12})


# noise bench
def test_noise_two_resistors(bench):
    figures = bench("noise", "pole_filter.sp", **POLE)
    one_kohm = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    assert figures["vn_in_1m_nv"] == pytest.approx(math.sqrt(2) * one_kohm * 1e9, rel=0.01)


# offset bench
@pytest.mark.parametrize("offset_mv", [7.5, -3.0])
def test_offset_sign(bench, offset_mv):
    figures = bench("offset", "pole_filter.sp", **{**POLE, "offset_v": offset_mv / 1e3})
    assert figures["vos_out_mv"] == pytest.approx(offset_mv, abs=0.01)


@pytest.mark.parametrize("gain1, gain2", [(1000, 316.2278), (316.2278, 1000)])
def test_offset_gains_in_place(bench, gain1, gain2):
    figures = bench("offset", "pole_filter.sp", **{**POLE, "ota1_gain": gain1, "ota2_gain": gain2})
    assert figures["ota1_gain_db"] == pytest.approx(db(gain1), abs=0.05)
    assert figures["ota2_gain_db"] == pytest.approx(db(gain2), abs=0.05)


# state at the operating point
STATE = ("op_cm1_mv", "op_cm2_mv", "op_tail1_ua", "op_tail2_ua")


def held(figure, value):
    """Whether every row on the offset bench's figure holds the value."""
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["figure"] == f"offset.{figure}"]
    assert rows, f"no row on offset.{figure}"
    return all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for row in rows)


def test_state_known(bench):
    figures = bench("offset", "pole_filter.sp", **{**POLE, "tail1_ua": 205, "tail2_ua": 195})
    assert figures["op_cm1_mv"] == pytest.approx(0, abs=0.01)
    assert figures["op_cm2_mv"] == pytest.approx(0, abs=0.01)
    assert figures["op_tail1_ua"] == pytest.approx(205, abs=0.01)
    assert figures["op_tail2_ua"] == pytest.approx(195, abs=0.01)
    for name in STATE:
        assert held(name, figures[name]), name


def test_state_wrong_caught(bench):
    figures = bench("offset", "pole_filter.sp", **{**POLE, "shift": 0.05, "tail1_ua": 150, "tail2_ua": 300})
    assert figures["op_cm2_mv"] == pytest.approx(60, abs=0.01)
    assert figures["op_tail1_ua"] == pytest.approx(150, abs=0.01)
    assert figures["op_tail2_ua"] == pytest.approx(300, abs=0.01)
    for name in ("op_cm2_mv", "op_tail1_ua", "op_tail2_ua"):
        assert not held(name, figures[name]), name


def test_state_missing_fails(bench):
    with pytest.raises(BenchFailed):
        bench("offset", "two_pole_startup.sp", tau_first=40e-9, tau_out=40e-9)


# tran bench
def test_tran_single_pole(bench):
    figures = bench("tran", "pole_filter.sp", **POLE)
    gain = pole(1e6, 4e6)
    assert figures["gain_db"] == pytest.approx(db(gain), abs=0.02)
    assert figures["image_rej_db"] == pytest.approx(db(gain) - db(pole(49e6, 4e6)), abs=0.3)
    assert figures["dac_image_db"] == pytest.approx(-33.8, abs=0.1)
    assert figures["ac_tran_diff_db"] < 0.05


def test_tran_ladder_against_ac(bench):
    figures = bench("tran", "rc_ladder.sp")
    assert figures["image_rej_db"] == pytest.approx(54.80, abs=1.0)


# hd3 bench
def test_hd3_cubic(bench):
    cubic = 0.08
    figures = bench("hd3", "pole_filter.sp", **{**POLE, "cubic": cubic})
    amplitude = 0.4 * abs(pole(500e3, 4e6))
    fundamental = amplitude + 0.75 * cubic * amplitude ** 3
    third = 0.25 * cubic * amplitude ** 3
    assert figures["hd3_dbc"] == pytest.approx(db(third / fundamental), abs=0.5)


# startup bench
def settle_time(tau, slope=0.6e6, ramp=1e-6, window=0.01):
    lag = slope * tau * (1 - math.exp(-ramp / tau))
    return ramp + tau * math.log(lag / window)


@pytest.mark.parametrize("first, out", [(200e-9, 40e-9), (40e-9, 200e-9)])
def test_startup_slowest_path(bench, first, out):
    figures = bench("startup", "two_pole_startup.sp", tau_first=first, tau_out=out)
    assert figures["settle_us"] == pytest.approx(settle_time(max(first, out)) * 1e6, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.2, rel=0.01)


def test_startup_stuck_common_mode(bench):
    figures = bench("startup", "pole_filter.sp", **{**POLE, "shift": 0.3})
    assert figures["settle_us"] == pytest.approx(12)


def test_startup_late_dac(bench):
    figures = bench("startup", "two_pole_startup.sp", tau_first=200e-9, tau_out=40e-9, dac_on=2e-6)
    assert figures["settle_us"] == pytest.approx(settle_time(200e-9) * 1e6, abs=0.01)


def test_startup_dac_shift(bench):
    figures = bench("startup", "two_pole_startup.sp", tau_first=40e-9, tau_out=40e-9, dac_shift=0.05)
    assert figures["cm1_end_v"] == pytest.approx(0.65, abs=0.001)
    assert figures["cm2_end_v"] == pytest.approx(0.65, abs=0.001)


@pytest.mark.parametrize("offset1_mv, offset2_mv", [(12.0, -25.0), (-25.0, 12.0)])
def test_startup_differential_outputs(bench, offset1_mv, offset2_mv):
    figures = bench("startup", "offset_startup.sp", tau=40e-9, offset1_v=offset1_mv / 1e3,
                    offset2_v=offset2_mv / 1e3)
    assert figures["vod1_end_mv"] == pytest.approx(offset1_mv, abs=0.01)
    assert figures["vod2_end_mv"] == pytest.approx(offset2_mv, abs=0.01)


def test_startup_without_ota1_outputs_fails(bench):
    with pytest.raises(BenchFailed):
        bench("startup", "outputs_only_startup.sp")


# loop bench
def loop_margin(a0, p1, p2, rx, ry):
    def gain(f):
        s = 2j * math.pi * f
        return a0 * rx / (rx + ry) / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
    low, high = 1e3, 1e10
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(gain(mid)) > 1 else (low, mid)
    return 180 + math.degrees(cmath.phase(gain(low))), low


def test_loop_known_margins(bench):
    figures = bench("loop", "loop_core.sp")
    expected = {
        "dm1": loop_margin(100, 1e6, 30e6, 1e3, 500),
        "dm2": loop_margin(300, 0.5e6, 80e6, 2e3, 2e3),
        "cm1": loop_margin(50, 2e6, 40e6, 5e3, 1e3),
        "cm2": loop_margin(200, 0.3e6, 20e6, 200, 1e3),
    }
    for name, (margin, crossover) in expected.items():
        print(f"{name}: expected {margin:.2f} deg at {crossover / 1e6:.2f} MHz")
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.5)
        assert figures[f"fc_{name}_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


def test_loop_without_breaks_fails(bench):
    with pytest.raises(BenchFailed):
        bench("loop", "pole_filter.sp", **POLE)


# ota2 gain bench
def test_ota2_gain_known(bench):
    figures = bench("ota2_gain", "ota_gain.sp", ota_gain=316.2278)
    assert figures["gain_db"] == pytest.approx(50, abs=0.05)
    assert figures["out_cm_v"] == pytest.approx(0.6, abs=0.001)


def test_ota2_gain_dead_output_fails(bench):
    with pytest.raises(BenchFailed):
        bench("ota2_gain", "ota_gain.sp", ota_gain=0)


# swing bench
def test_swing_cubic(bench):
    cubic = -0.3
    figures = bench("swing", "pole_filter.sp", **{**POLE, "cubic": cubic})
    compressed = 10 ** (-1 / 20)
    amplitude = math.sqrt((1 - compressed) / (0.75 * -cubic))
    assert figures["gain_ss_db"] == pytest.approx(db(pole(1e6, 4e6)), abs=0.01)
    assert figures["swing_mvpp"] == pytest.approx(2e3 * amplitude * compressed, rel=0.01)
    assert figures["swing_emf_mvpp"] == pytest.approx(2e3 * amplitude / abs(pole(1e6, 4e6)), rel=0.01)


@pytest.mark.parametrize("cubic", [0, -3])
def test_swing_out_of_range_prints_nothing(bench, cubic):
    figures = bench("swing", "pole_filter.sp", **{**POLE, "cubic": cubic})
    assert "swing_mvpp" not in figures
