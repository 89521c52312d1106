import cmath
import math
import pathlib
import tomllib

import pytest

from conftest import BenchFailed, read_figures

BOLTZMANN = 1.380649e-23
POLE = dict(pole_hz=4e6, ota1_gain=1000, ota2_gain=316.2278, offset_v=0, offset1_v=0, cubic=0, shift=0,
            tail1_ua=200, tail2_ua=200)
CONFIG = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "txfilter.toml"


def pole(f, pole_hz):
    """Stand-in response: the DAC's 200 ohm and 1 pF, then one RC pole."""
    s = 2j * math.pi * f
    return 1 / (1 + s * 200 * 1e-12) / (1 + s / (2 * math.pi * pole_hz))


def db(x):
    return 20 * math.log10(abs(x))


# figures in a log
def test_figures_read():
    assert read_figures("gain_db = -0.25\nnoise  =  3\nf3db_mhz = 4.1e0\n", "case") == {
        "gain_db": -0.25, "f3db_mhz": 4.1}


@pytest.mark.parametrize("line", ["gain_db = 1.2.3", "gain_db = nan", "gain_db = -inf", "gain_db = 0x1"])
def test_figures_garbled_fail(line):
    with pytest.raises(BenchFailed):
        read_figures(f"f3db_mhz = 4.1\n{line}\n", "case")


# ac bench
def test_ac_single_pole(bench):
    figures = bench("ac", "pole_filter.sp", **POLE)
    assert figures["gain_db"] == pytest.approx(0, abs=0.01)
    assert figures["f3db_mhz"] == pytest.approx(4.0, rel=0.005)
    assert figures["atten_50m_db"] == pytest.approx(-db(pole(50e6, 4e6) / pole(10e3, 4e6)), abs=0.05)
    assert figures["phase_lf_deg"] == pytest.approx(0, abs=1)
    assert figures["ota1_gain_db"] == pytest.approx(60, abs=0.05)
    assert figures["ota2_gain_db"] == pytest.approx(50, abs=0.05)


@pytest.mark.parametrize("quality", [0.7071, 1.0, 1.5])
def test_ac_peaking_known(bench, quality):
    figures = bench("ac", "peak_filter.sp", **POLE, quality=quality)
    expected = 0.0 if quality <= 0.7071 else -10 * math.log10(1 - 1 / (4 * quality ** 2)) + 20 * math.log10(quality)
    print(f"Q {quality}: peaking {figures['peak_db']:.4f} dB, expected {expected:.4f} dB")
    assert figures["peak_db"] == pytest.approx(expected, abs=0.01)


def test_ac_halved_pole(bench):
    figures = bench("ac", "pole_filter.sp", **{**POLE, "pole_hz": 2e6})
    assert figures["f3db_mhz"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("pins", [("outp", "outn"), ("inp", "inn")])
def test_ac_swapped_pins(bench, pins):
    figures = bench("ac", "pole_filter.sp", swap=pins, **POLE)
    print(f"{pins[0]} and {pins[1]} swapped: {figures['phase_lf_deg']:.2f} deg at 10 kHz")
    assert abs(figures["phase_lf_deg"]) == pytest.approx(180, abs=1)
    assert not held("phase_lf_deg", figures["phase_lf_deg"], "ac")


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
STATE = ("op_cm1_mv", "op_cm2_mv", "op_dm1_mv", "op_dm2_mv", "op_tail1_ua", "op_tail2_ua")


def held(figure, value, bench="offset"):
    """Whether every row on the bench's figure holds the value."""
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["figure"] == f"{bench}.{figure}"]
    assert rows, f"no row on {bench}.{figure}"
    return all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for row in rows)


def test_state_known(bench):
    # ota2's output carries ota1's offset and its own
    figures = bench("offset", "pole_filter.sp", **{**POLE, "tail1_ua": 205, "tail2_ua": 195, "offset1_v": 0.012,
                                                     "offset_v": -0.005})
    assert figures["op_cm1_mv"] == pytest.approx(0, abs=0.01)
    assert figures["op_cm2_mv"] == pytest.approx(0, abs=0.01)
    assert figures["op_dm1_mv"] == pytest.approx(12, abs=0.01)
    assert figures["op_dm2_mv"] == pytest.approx(7, abs=0.01)
    assert figures["op_tail1_ua"] == pytest.approx(205, abs=0.01)
    assert figures["op_tail2_ua"] == pytest.approx(195, abs=0.01)
    for name in STATE:
        assert held(name, figures[name]), name


@pytest.mark.parametrize("offset1_mv, offset_mv", [(60, -100), (-60, 100)])
def test_state_latched_caught(bench, offset1_mv, offset_mv):
    figures = bench("offset", "pole_filter.sp", **{**POLE, "offset1_v": offset1_mv / 1e3, "offset_v": offset_mv / 1e3})
    assert figures["op_dm1_mv"] == pytest.approx(offset1_mv, abs=0.01)
    assert figures["op_dm2_mv"] == pytest.approx(offset1_mv + offset_mv, abs=0.01)
    for name in ("op_dm1_mv", "op_dm2_mv"):
        assert not held(name, figures[name]), name
    for name in ("op_cm1_mv", "op_cm2_mv"):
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


def test_hd3_headroom_over_the_tone(bench):
    figures = bench("hd3", "pole_filter.sp", **POLE)

    # The stand-in's drains swing by half of stage 1's peak, and each OTA's skew of 20 mV puts
    # the worse pair on one side and the worse cascode on the other.
    swing_mv = 500 * 0.4 * abs(pole(500e3, 4e6))
    expected = {"tail1": 100, "cmtail1": 80, "pair1": 200 - swing_mv, "cascode1": 180 - swing_mv,
                "tail2": 100, "cmtail2": 80, "pair2": 180 - swing_mv, "cascode2": 200 - swing_mv}
    for name, value in expected.items():
        print(f"{name}: {figures[f'{name}_tone_mv']:.2f} mV, expected {value:.2f} mV")
        assert figures[f"{name}_tone_mv"] == pytest.approx(value, abs=3)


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
    assert figures["settle_us"] == pytest.approx(9)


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


@pytest.mark.parametrize("tail1_ua, tail2_ua", [(205.0, 185.0), (185.0, 205.0)])
def test_startup_tails_read(bench, tail1_ua, tail2_ua):
    figures = bench("startup", "two_pole_startup.sp", tau_first=40e-9, tau_out=40e-9, tail1_ua=tail1_ua,
                    tail2_ua=tail2_ua)
    assert figures["tail1_end_ua"] == pytest.approx(tail1_ua, abs=0.01)
    assert figures["tail2_end_ua"] == pytest.approx(tail2_ua, abs=0.01)
    assert figures["settle_us"] < 5


@pytest.mark.parametrize("tail1_ua, tail2_ua", [(0.0, 200.0), (200.0, 0.0), (250.0, 200.0)])
def test_startup_one_tail_off_fails(bench, tail1_ua, tail2_ua):
    figures = bench("startup", "two_pole_startup.sp", tau_first=40e-9, tau_out=40e-9, tail1_ua=tail1_ua,
                    tail2_ua=tail2_ua)
    print(f"tails {tail1_ua} and {tail2_ua} uA: settle_us {figures['settle_us']}")
    assert figures["settle_us"] == pytest.approx(9)
    assert not held("settle_us", figures["settle_us"], "startup")
    assert not (held("tail1_end_ua", figures["tail1_end_ua"], "startup")
                and held("tail2_end_ua", figures["tail2_end_ua"], "startup"))


def test_startup_amplifiers_off_fails(bench):
    # The resistors alone settle every node at the DAC's common mode with nothing drawn.
    figures = bench("startup", "passive_startup.sp")
    print(f"passive stand-in: {figures}")
    assert figures["cm1_end_v"] == pytest.approx(0.6, abs=0.001)
    assert abs(figures["vod1_end_mv"]) < 0.01
    for name in ("settle_us", "tail1_end_ua", "tail2_end_ua", "power_mw"):
        assert not held(name, figures[name], "startup"), f"{name} = {figures[name]} passes its rows"


# loop bench
LOOPS = dict(dm1_sign=1, icm1_gain=0.75)


def loop_gain(a0, p1, p2, rx, ry):
    def gain(f):
        s = 2j * math.pi * f
        return a0 * rx / (rx + ry) / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
    return gain


def loop_margin(a0, p1, p2, rx, ry):
    gain = loop_gain(a0, p1, p2, rx, ry)
    low, high = 1e3, 1e10
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(gain(mid)) > 1 else (low, mid)
    return 180 + math.degrees(cmath.phase(gain(low))), low


def test_loop_known_margins(bench):
    figures = bench("loop", "loop_core.sp", **LOOPS)
    expected = {
        "dm1": (100, 1e6, 30e6, 1e3, 500),
        "dm2": (300, 0.5e6, 80e6, 2e3, 2e3),
        "cm1": (50, 2e6, 40e6, 5e3, 1e3),
        "cm2": (200, 0.3e6, 20e6, 200, 1e3),
    }
    for name, loop in expected.items():
        margin, crossover = loop_margin(*loop)
        start = math.degrees(cmath.phase(loop_gain(*loop)(10e3)))
        print(f"{name}: expected {margin:.2f} deg at {crossover / 1e6:.2f} MHz, {start:.2f} deg at 10 kHz")
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.5)
        assert figures[f"fc_{name}_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
        assert figures[f"ph_lf_{name}_deg"] == pytest.approx(start, abs=0.2)
        assert held(f"ph_lf_{name}_deg", figures[f"ph_lf_{name}_deg"], "loop"), name


def test_loop_input_common_mode(bench):
    figures = bench("loop", "loop_core.sp", **LOOPS)

    # b rx/(rx + ry), in phase, so 180 deg at 10 kHz less one pole's lag
    for name, gain, pole_hz in (("icm1", 0.75 * 1e3 / 1.5e3, 2e6), ("icm2", 0.8 * 2e3 / 4e3, 5e6)):
        print(f"{name}: expected {20 * math.log10(gain):.2f} dB")
        assert figures[f"peak_{name}_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
        assert abs(figures[f"ph_lf_{name}_deg"]) == pytest.approx(180 - math.degrees(math.atan(10e3 / pole_hz)),
                                                                  abs=0.2)
        assert held(f"peak_{name}_db", figures[f"peak_{name}_db"], "loop"), name
    assert "pm_icm1_deg" not in figures


def test_loop_positive_input_common_mode_refused(bench):
    figures = bench("loop", "loop_core.sp", **{**LOOPS, "icm1_gain": 3})
    assert figures["peak_icm1_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert not held("peak_icm1_db", figures["peak_icm1_db"], "loop")


def test_loop_positive_refused(bench):
    figures = bench("loop", "loop_core.sp", **{**LOOPS, "dm1_sign": -1})

    # The margin alone reads well above the row's 55 deg, which is the fault the start catches.
    print(f"positive dm1 loop: {figures['pm_dm1_deg']:.1f} deg of margin, {figures['ph_lf_dm1_deg']:.1f} deg at 10 kHz")
    assert figures["pm_dm1_deg"] > 180
    assert abs(figures["ph_lf_dm1_deg"]) == pytest.approx(180 - 0.59, abs=0.2)
    assert not held("ph_lf_dm1_deg", figures["ph_lf_dm1_deg"], "loop")
    assert held("ph_lf_dm2_deg", figures["ph_lf_dm2_deg"], "loop")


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


# power-down bench
PD = dict(ioff_vdd=0.3e-6, ioff_bias=0.2e-6, ioff_dac=0.15e-6, tau=200e-9, gain=1, tail_ua=200, offset1_v=0,
          offset2_v=0, hold_v=0, memory=0)


def test_pd_known_current(bench):
    figures = bench("pd", "pd_filter.sp", **PD)
    assert figures["pd_vdd_ua"] == pytest.approx(0.3, rel=0.01)
    assert figures["pd_ibias_ua"] == pytest.approx(0.2, rel=0.01)
    assert figures["pd_dac_ua"] == pytest.approx(0.3, rel=0.01)
    assert figures["pd_current_ua"] == pytest.approx(0.8, rel=0.01)
    assert held("pd_current_ua", figures["pd_current_ua"], "pd")


def test_pd_large_current_caught(bench):
    figures = bench("pd", "pd_filter.sp", **{**PD, "ioff_vdd": 12e-6})
    assert figures["pd_current_ua"] == pytest.approx(12.5, rel=0.01)
    assert not held("pd_current_ua", figures["pd_current_ua"], "pd")


@pytest.mark.parametrize("tau", [200e-9, 400e-9])
def test_pd_wake_known(bench, tau):
    # The DAC's common mode comes up in 20 ns with pd's falling edge.
    figures = bench("pd", "pd_filter.sp", **{**PD, "tau": tau})
    expected = settle_time(tau, slope=0.6 / 20e-9, ramp=20e-9) * 1e6
    print(f"tau {tau * 1e9:.0f} ns: start {figures['start_us']:.3f} us, wake {figures['wake_us']:.3f} us, "
          f"expected {expected:.3f} us")
    assert figures["start_us"] == pytest.approx(expected, abs=0.01)
    assert figures["wake_us"] == pytest.approx(expected, abs=0.01)
    assert held("wake_us", figures["wake_us"], "pd")


@pytest.mark.parametrize("tail_ua", [0, 300])
def test_pd_dead_or_latched_amplifiers_fail(bench, tail_ua):
    # With the tails out of their window the outputs still follow the DAC through the
    # resistors, which the common-mode criterion alone would pass.
    figures = bench("pd", "pd_filter.sp", **{**PD, "tail_ua": tail_ua})
    assert figures["start_us"] == pytest.approx(6)
    assert figures["wake_us"] == pytest.approx(6)
    assert not held("wake_us", figures["wake_us"], "pd")
    assert not held("start_us", figures["start_us"], "pd")


def test_pd_wake_differential_outputs(bench):
    figures = bench("pd", "pd_filter.sp", **{**PD, "offset1_v": 0.012, "offset2_v": -0.04})
    assert figures["wake_vod1_mv"] == pytest.approx(12, abs=0.01)
    assert figures["wake_vod2_mv"] == pytest.approx(-40, abs=0.01)
    assert held("wake_vod1_mv", figures["wake_vod1_mv"], "pd")
    assert not held("wake_vod2_mv", figures["wake_vod2_mv"], "pd")


def test_pd_clamp_level(bench):
    # outn sits at twice hold_v and outp at hold_v, so the larger one is read
    figures = bench("pd", "pd_filter.sp", **{**PD, "dac_hold": 1, "hold_v": 0.02})
    assert figures["out_hold_mv"] == pytest.approx(40, abs=0.01)
    assert figures["a1_hold_mv"] == pytest.approx(10, abs=0.01)
    assert figures["dac_hold_ua"] == pytest.approx(0.3, rel=0.01)
    assert held("out_hold_mv", figures["out_hold_mv"], "pd")


def test_pd_clamp_lost_caught(bench):
    figures = bench("pd", "pd_filter.sp", **{**PD, "dac_hold": 1, "hold_v": 0.3})
    assert figures["out_hold_mv"] == pytest.approx(600, abs=0.01)
    assert not held("out_hold_mv", figures["out_hold_mv"], "pd")


def test_pd_without_tails_fails(bench):
    with pytest.raises(BenchFailed):
        bench("pd", "untapped_startup.sp", tau_first=40e-9, tau_out=40e-9)


# power-down pulse bench
def test_pd_pulse_keeps_gain(bench):
    figures = bench("pd_pulse", "pd_filter.sp", **PD)
    expected = db(1 / complex(1, 2 * math.pi * 1e6 * 200e-9))
    assert figures["gain_before_db"] == pytest.approx(expected, abs=0.02)
    assert figures["gain_after_db"] == pytest.approx(expected, abs=0.02)
    assert figures["gain_change_db"] < 0.01
    for name in ("gain_change_db", "vod1_idle_mv", "vod2_idle_mv"):
        assert held(name, figures[name], "pd_pulse"), name


def test_pd_pulse_gain_step_caught(bench):
    figures = bench("pd_pulse", "pd_filter.sp", **{**PD, "memory": 0.05})
    assert figures["gain_change_db"] == pytest.approx(db(1.05), abs=0.01)
    assert not held("gain_change_db", figures["gain_change_db"], "pd_pulse")


def test_pd_pulse_idle_outputs(bench):
    # a short lag, so that the tone's tail is gone 1 us after it stops
    figures = bench("pd_pulse", "pd_filter.sp", **{**PD, "tau": 50e-9, "offset1_v": -0.02, "offset2_v": 0.05})
    assert figures["vod1_idle_mv"] == pytest.approx(-20, abs=0.01)
    assert figures["vod2_idle_mv"] == pytest.approx(50, abs=0.01)
    assert not held("vod2_idle_mv", figures["vod2_idle_mv"], "pd_pulse")


@pytest.mark.parametrize("tail_ua", [0, 300])
def test_pd_pulse_dead_or_latched_fails(bench, tail_ua):
    figures = bench("pd_pulse", "pd_filter.sp", **{**PD, "tail_ua": tail_ua})
    for name in ("gain_change_db", "vod1_idle_mv", "vod2_idle_mv"):
        assert not held(name, figures[name], "pd_pulse"), name


def test_pd_pulse_without_tails_fails(bench):
    with pytest.raises(BenchFailed):
        bench("pd_pulse", "untapped_startup.sp", tau_first=40e-9, tau_out=40e-9)


# trim sweep state
def trim_state(bench, tmp_path, **params):
    from model import trim
    bench("trim", "pole_filter.sp", **{**POLE, **params})
    return trim.state_figures(trim.read_code_lines(tmp_path / "trim_codes.txt", trim.CODE_FIGURES))


def test_trim_state_known(bench, tmp_path):
    found = trim_state(bench, tmp_path, offset1_v=0.012, offset_v=-0.005, tail1_ua=205, tail2_ua=195)
    print(found)
    assert found["op_dm1_mv"] == pytest.approx(12, abs=0.01)
    assert found["op_dm2_mv"] == pytest.approx(7, abs=0.01)
    assert found["op_tail1_ua"] == pytest.approx(205, abs=0.01)
    assert found["op_tail2_ua"] == pytest.approx(195, abs=0.01)
    for name in ("op_dm1_mv", "op_dm2_mv", "op_tail1_ua", "op_tail2_ua"):
        assert held(name, found[name], "trim"), name


def test_trim_state_ota1_off_balance_caught(bench, tmp_path):
    found = trim_state(bench, tmp_path, offset1_v=0.3)
    print(found)
    assert found["op_dm1_mv"] == pytest.approx(300, abs=0.01)
    assert not held("op_dm1_mv", found["op_dm1_mv"], "trim")
    assert not held("op_dm2_mv", found["op_dm2_mv"], "trim")


@pytest.mark.parametrize("tail1_ua, tail2_ua", [(0, 200), (200, 0)])
def test_trim_state_tail_off_caught(bench, tmp_path, tail1_ua, tail2_ua):
    found = trim_state(bench, tmp_path, tail1_ua=tail1_ua, tail2_ua=tail2_ua)
    assert not (held("op_tail1_ua", found["op_tail1_ua"], "trim") and held("op_tail2_ua", found["op_tail2_ua"], "trim"))


# I/Q pair bench
IQ = dict(POLE, iq_gain=1.01, iq_pole_hz=50e6, xtalk_iq=1e-3, xtalk_qi=1e-4)
IQ_MISMATCH = ("gain_1m_db", "gain_2m_db", "phase_1m_deg", "phase_2m_deg")


def iq_expected(f, gain, pole_hz):
    """I over Q of the stand-in: gain difference, phase difference and sideband suppression."""
    ratio = complex(1, f / pole_hz) / gain
    g, p = abs(ratio), cmath.phase(ratio)
    sbs = 10 * math.log10((1 + 2 * g * math.cos(p) + g * g) / (1 - 2 * g * math.cos(p) + g * g))
    return db(ratio), math.degrees(p), sbs


@pytest.mark.parametrize("gain, pole_hz", [(1.01, 50e6), (0.995, 100e6)])
def test_iq_known_mismatch(bench, gain, pole_hz):
    figures = bench("iq", "iq_pair.sp", **{**IQ, "iq_gain": gain, "iq_pole_hz": pole_hz})
    for f, tag in ((1e6, "1m"), (2e6, "2m")):
        gain_db, phase_deg, sbs_db = iq_expected(f, gain, pole_hz)
        print(f"{tag}: gain {figures[f'gain_{tag}_db']:.5f} dB ({gain_db:.5f}), phase {figures[f'phase_{tag}_deg']:.4f} "
              f"deg ({phase_deg:.4f}), suppression {figures[f'sbs_{tag}_db']:.3f} dB ({sbs_db:.3f})")
        assert figures[f"gain_{tag}_db"] == pytest.approx(gain_db, abs=0.002)
        assert figures[f"phase_{tag}_deg"] == pytest.approx(phase_deg, abs=0.005)
        assert figures[f"sbs_{tag}_db"] == pytest.approx(sbs_db, abs=0.05)


def test_iq_crosstalk_each_way(bench):
    figures = bench("iq", "iq_pair.sp", **IQ)
    assert figures["xtalk_iq_db"] == pytest.approx(60, abs=0.01)
    assert figures["xtalk_qi_db"] == pytest.approx(80, abs=0.01)
    assert held("xtalk_iq_db", figures["xtalk_iq_db"], "iq")
    figures = bench("iq", "iq_pair.sp", **{**IQ, "xtalk_qi": 0.01})
    assert figures["xtalk_qi_db"] == pytest.approx(40, abs=0.01)
    assert not held("xtalk_qi_db", figures["xtalk_qi_db"], "iq")


def test_iq_small_suppression_caught(bench):
    # 3 % of gain difference alone leaves about 36.5 dB
    figures = bench("iq", "iq_pair.sp", **{**IQ, "iq_gain": 1.03, "iq_pole_hz": 1e12})
    assert figures["sbs_1m_db"] == pytest.approx(iq_expected(1e6, 1.03, 1e12)[2], abs=0.05)
    assert not held("sbs_1m_db", figures["sbs_1m_db"], "iq")


def test_iq_state_read(bench):
    figures = bench("iq", "iq_pair.sp", **{**IQ, "tail1_ua": 205, "tail2_ua": 190, "offset1_v": -0.012,
                                             "shift": 0.01})
    assert figures["op_tail_low_ua"] == pytest.approx(190, abs=0.01)
    assert figures["op_tail_high_ua"] == pytest.approx(205, abs=0.01)
    # Q's output carries ota1's offset scaled by iq_gain, and I's through xtalk_iq
    assert figures["op_dm_mv"] == pytest.approx(12 * (1.01 + 1e-3), abs=0.01)
    assert figures["op_cm_mv"] == pytest.approx(12, abs=0.01)
    for name in ("op_tail_low_ua", "op_tail_high_ua", "op_dm_mv", "op_cm_mv"):
        assert held(name, figures[name], "iq"), name


@pytest.mark.parametrize("change", [{"tail1_ua": 0}, {"tail2_ua": 300}, {"offset1_v": 0.05}])
def test_iq_dead_or_latched_pair_fails(bench, change):
    # the stand-in's channels still match, so only the state can fail them
    figures = bench("iq", "iq_pair.sp", **{**IQ, **change})
    for name in IQ_MISMATCH:
        assert name not in figures, name
    for name in ("sbs_1m_db", "sbs_2m_db", "xtalk_iq_db", "xtalk_qi_db"):
        assert figures[name] == 0, name
        assert not held(name, figures[name], "iq"), name


def test_iq_without_pair_fails(bench):
    with pytest.raises(BenchFailed):
        bench("iq", "pole_filter.sp", **IQ)


# I/Q pair power bench
def test_iq_power_known(bench):
    figures = bench("iq_power", "iq_pd_pair.sp", **PD)
    assert figures["power_mw"] == pytest.approx(2 * 1.2 * 1.2 / 1.2, rel=0.01)
    assert figures["pd_vdd_ua"] == pytest.approx(0.6, rel=0.01)
    assert figures["pd_ibias_ua"] == pytest.approx(0.4, rel=0.01)
    assert figures["pd_dac_ua"] == pytest.approx(0.6, rel=0.01)
    assert figures["pd_current_ua"] == pytest.approx(1.6, rel=0.01)
    assert held("power_mw", figures["power_mw"], "iq_power")
    assert held("pd_current_ua", figures["pd_current_ua"], "iq_power")


def test_iq_power_large_current_caught(bench):
    figures = bench("iq_power", "iq_pd_pair.sp", **{**PD, "ioff_vdd": 1e-6})
    assert figures["pd_current_ua"] == pytest.approx(3.0, rel=0.01)
    assert not held("pd_current_ua", figures["pd_current_ua"], "iq_power")


@pytest.mark.parametrize("change", [{"tail_ua": 0}, {"tail_ua": 300}, {"offset2_v": 0.05}])
def test_iq_power_dead_or_latched_pair_fails(bench, change):
    figures = bench("iq_power", "iq_pd_pair.sp", **{**PD, **change})
    assert "power_mw" not in figures
    assert "pd_current_ua" not in figures

# code-step bench
STEP = dict(pole_hz=4e6, glitch_v=0.06, glitch_tau=100e-9, x_shift=0.04, vg1_shift=0.07, vg2_shift=-0.02, memory=0,
            offset1_v=0.012, offset2_v=-0.005, tail1_ua=205, tail2_ua=195)
STEP_ROWS = ("cm_x_mv", "cm_vg1_mv", "cm_vg2_mv", "recovery_max_us", "dc1_mv", "dc2_mv", "tone_change_db", "tail1_ua",
             "tail2_ua")


def test_trim_step_known(bench):
    figures = bench("trim_step", "step_filter.sp", **STEP)
    print(figures)

    # bit 0 falls from 13 to 0 and rises from 0 to 31, and stays from 31 to 13
    recovery_us = 0.1 * math.log(60 / 5)
    assert figures["cm_x_mv"] == pytest.approx(40, abs=0.5)
    assert figures["cm_vg1_mv"] == pytest.approx(70, abs=0.5)
    assert figures["cm_vg2_mv"] == pytest.approx(20, abs=0.5)
    assert figures["glitch_13_0_mv"] == pytest.approx(60, abs=2)
    assert figures["glitch_0_31_mv"] == pytest.approx(60, abs=2)
    assert figures["glitch_31_13_mv"] < 3
    assert figures["recovery_13_0_us"] == pytest.approx(recovery_us, abs=0.01)
    assert figures["recovery_0_31_us"] == pytest.approx(recovery_us, abs=0.01)
    assert figures["recovery_31_13_us"] == pytest.approx(0, abs=0.01)
    assert figures["amplitude_mv"] == pytest.approx(400 * abs(pole(1e6, 4e6)),
                                                    rel=0.01)
    assert figures["tone_change_db"] == pytest.approx(0, abs=0.01)
    assert figures["dc1_mv"] == pytest.approx(12, abs=0.3)
    assert figures["dc2_mv"] == pytest.approx(-5, abs=0.3)
    assert figures["tail1_ua"] == pytest.approx(205, abs=0.01)
    assert figures["tail2_ua"] == pytest.approx(195, abs=0.01)
    assert figures["idd_idle_ma"] == pytest.approx(1, rel=0.01)
    for name in STEP_ROWS:
        assert held(name, figures[name], "trim_step"), name


def test_trim_step_gain_memory(bench):
    figures = bench("trim_step", "step_filter.sp", **{**STEP, "memory": 0.1, "glitch_v": 0})
    print(f"tone change {figures['tone_change_db']:.3f} dB")
    assert figures["tone_change_db"] == pytest.approx(db(1.1), abs=0.01)
    assert not held("tone_change_db", figures["tone_change_db"], "trim_step")


def test_trim_step_slow_recovery_caught(bench):
    figures = bench("trim_step", "step_filter.sp", **{**STEP, "glitch_v": -0.3, "glitch_tau": 200e-9})
    print(f"recovery {figures['recovery_max_us']:.3f} us")

    # The true 0.82 us lies beyond the fit window, which reads it as the whole window.
    assert figures["recovery_max_us"] == pytest.approx(1)
    assert not held("recovery_max_us", figures["recovery_max_us"], "trim_step")


def test_trim_step_latched_fails(bench):
    figures = bench("trim_step", "step_filter.sp", **{**STEP, "offset1_v": 0.3})
    assert figures["dc1_mv"] == pytest.approx(300, abs=0.5)
    assert not held("dc1_mv", figures["dc1_mv"], "trim_step")


def test_trim_step_amplifiers_off_fails(bench):
    figures = bench("trim_step", "step_filter.sp", **{**STEP, "tail1_ua": 0, "tail2_ua": 0})
    assert not held("tail1_ua", figures["tail1_ua"], "trim_step")
    assert not held("tail2_ua", figures["tail2_ua"], "trim_step")


# switch bench, its X nodes and state
def test_switch_x_cm_known(bench):
    figures = bench("switch", "step_filter.sp", **{**STEP, "x_shift": -0.003})
    assert figures["x_cm_shift_mv"] == pytest.approx(-3, abs=0.01)
    assert figures["op_dm1_mv"] == pytest.approx(12, abs=0.01)
    assert figures["op_dm2_mv"] == pytest.approx(-5, abs=0.01)
    assert figures["op_tail1_ua"] == pytest.approx(205, abs=0.01)
    assert figures["op_tail2_ua"] == pytest.approx(195, abs=0.01)
    for name in ("x_cm_shift_mv", "op_dm1_mv", "op_dm2_mv", "op_tail1_ua", "op_tail2_ua"):
        assert held(name, figures[name], "switch"), name


def test_switch_x_cm_moved_caught(bench):
    figures = bench("switch", "step_filter.sp", **{**STEP, "x_shift": 0.015})
    assert figures["x_cm_shift_mv"] == pytest.approx(15, abs=0.01)
    assert not held("x_cm_shift_mv", figures["x_cm_shift_mv"], "switch")


def test_switch_latched_ota1_fails(bench):
    figures = bench("switch", "step_filter.sp", **{**STEP, "offset1_v": 0.3})
    print(f"ota1 300 mV off balance: {figures['op_dm1_mv']:.1f} mV")
    assert figures["op_dm1_mv"] == pytest.approx(300, abs=0.01)
    assert not held("op_dm1_mv", figures["op_dm1_mv"], "switch")
