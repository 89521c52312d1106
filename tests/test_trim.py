import pytest

from model import trim
from model.design import CAP_ARRAY, DESIGN, read_cap_array


# a trim sweep whose corner scales as 54/(41 + code), 0.4 % above target at code 13
def corner_hz(code):
    return 4.24e6 * 1.004 * 54 / (41 + code)


def write_codes(path, codes=range(32), corner=corner_hz, extra=""):
    lines = [f"code {k} f3db_hz {corner(k):.6e} atten_db {60 - k / 4:.4f} peak_db {0.3 - k / 100:.3f} "
             f"cm1_mv {-2 + k / 10:.3f} cm2_mv 1.5 dm1_mv {k / 10 - 1:.2f} dm2_mv -0.5 "
             f"tail1_ua {195 + k / 4:.2f} tail2_ua {203 - k / 8:.3f}"
             for k in codes]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_known_sweep(tmp_path):
    rows = trim.read_codes(write_codes(tmp_path / "codes.txt"))
    found = trim.figures(rows, untrimmed=13)
    print(found)
    assert found["best_code"] == 13
    assert found["best_error_pct"] == pytest.approx(0.4, abs=1e-4)
    assert found["f3db_untrimmed_mhz"] == pytest.approx(4.24 * 1.004, rel=1e-6)
    assert found["step_max_pct"] == pytest.approx(100 / 42, rel=1e-4)
    assert found["step_min_pct"] == pytest.approx(100 / 72, rel=1e-4)
    assert found["monotonic"] == 1
    assert found["atten_50m_near_best_db"] == pytest.approx(56.0)
    assert found["op_cm1_mv"] == pytest.approx(-2.0)
    assert found["op_dm1_mv"] == pytest.approx(2.1)
    assert found["op_dm2_mv"] == pytest.approx(-0.5)
    assert found["op_tail1_ua"] == pytest.approx(195)
    assert found["op_tail2_ua"] == pytest.approx(203)
    assert found["f3db_untrimmed_error_pct"] == pytest.approx(0.4, abs=1e-4)
    assert [found[f"peak_code{k}_db"] for k in (0, 13, 31)] == pytest.approx([0.3, 0.17, -0.01])


def test_tail_furthest_from_bias_kept_with_sign():
    rows = [{"cm1_mv": 0, "cm2_mv": 0, "dm1_mv": 0, "dm2_mv": 0, "tail1_ua": value, "tail2_ua": 200}
            for value in (199, 170, 215)]
    found = trim.state_figures(rows)
    print(found)
    assert found["op_tail1_ua"] == pytest.approx(170)
    assert found["op_tail2_ua"] == pytest.approx(200)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_code_either_side(reverse):
    # 4.20 MHz is 0.94 % low and 4.30 MHz 1.42 % high, whichever code holds it
    corners = [4.30e6, 4.20e6] if not reverse else [4.20e6, 4.30e6]
    code, error = trim.best_code(corners)
    print(f"corners {corners}: code {code}, {error:.3f} %")
    assert corners[code] == 4.20e6
    assert error == pytest.approx(0.9434, abs=1e-3)


@pytest.mark.parametrize("values, expected", [([60, 50, 55, 58], 50), ([58, 55, 50, 60], 50)])
def test_smallest_near_both_orders(values, expected):
    assert trim.smallest_near(values, 1, neighbours=3) == expected


def test_smallest_near_keeps_to_the_window():
    # the 40 dB at code 0 lies four codes from code 4
    assert trim.smallest_near([40, 60, 61, 62, 63, 64], 4, neighbours=3) == 60


@pytest.mark.parametrize("values, expected", [([-5, 3, 4], -5), ([5, -3, 4], 5)])
def test_worst_signed(values, expected):
    assert trim.worst_signed(values) == expected


def test_rising_step_is_not_monotonic():
    corners = [corner_hz(k) for k in range(32)]
    corners[16] = corners[14]
    steps = trim.steps_pct(corners)
    print(f"step 15 to 16: {steps[15]:.3f} %")
    assert not trim.monotonic(corners)
    assert min(steps) < 0


def test_flat_step_is_not_monotonic():
    corners = [5e6, 4.9e6, 4.9e6, 4.8e6]
    assert not trim.monotonic(corners)


def test_missing_file_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_codes(tmp_path / "absent.txt")


def test_missing_code_fails(tmp_path):
    path = write_codes(tmp_path / "codes.txt", codes=[k for k in range(32) if k != 7])
    with pytest.raises(trim.TrimError, match="7"):
        trim.read_codes(path)


def test_failed_measure_fails(tmp_path):
    # the deck writes -1 where its measure found no -3 dB point
    path = write_codes(tmp_path / "codes.txt", corner=lambda k: -1 if k == 20 else corner_hz(k))
    with pytest.raises(trim.TrimError, match="20"):
        trim.read_codes(path)


@pytest.mark.parametrize("extra", ["code 31 f3db_hz 4e6 atten_db 50 cm1_mv 0 cm2_mv 0\n",
                                   "code 5 f3db_hz nan atten_db 50 cm1_mv 0 cm2_mv 0\n",
                                   "trim code 3: 4e6 Hz\n",
                                   "code 40 f3db_hz 4e6 atten_db 50 cm1_mv 0 cm2_mv 0\n"])
def test_garbled_line_fails(tmp_path, extra):
    path = write_codes(tmp_path / "codes.txt", extra=extra)
    with pytest.raises(trim.TrimError):
        trim.read_codes(path)


# cap_array as the model reads it
def test_cap_array_steps():
    values = read_cap_array()
    print(values)
    assert values["fixed_lsbs"] == 41
    assert DESIGN.scale(0) == pytest.approx(0.7593, abs=1e-4)
    assert DESIGN.scale(31) == pytest.approx(1.3333, abs=1e-4)
    assert DESIGN.off_scale(13) == pytest.approx(18 / 54)


def test_model_units_match_cap_array():
    values = read_cap_array()
    on = DESIGN.fixed_lsbs + DESIGN.untrimmed_code
    assert values["feedback_lsb_units"] * on == DESIGN.feedback_units
    assert values["biquad_feedback_lsb_units"] * on == DESIGN.biquad_feedback_units
    assert values["biquad_shunt_lsb_units"] * on == DESIGN.shunt_units


def test_cap_array_doubled_bit_refused(tmp_path):
    text = CAP_ARRAY.read_text().replace("xb4 top p4 cap_units32", "xb4 top p4 cap_units64")
    path = tmp_path / "cap_array.sp"
    path.write_text(text)
    with pytest.raises(ValueError, match="binary"):
        read_cap_array(path)


def test_trim_include_matches_untrimmed_code():
    text = (CAP_ARRAY.parent.parent / "benches" / "trim_code.inc").read_text()
    assert f".param code={DESIGN.untrimmed_code}\n" in text


# nodesets that seed every code from the first operating point
OPERATING_POINT = "\n".join(
    [f"xdut.xcore.xota1.n{k} = {0.5 + k / 100:.6e}" for k in range(25)]
    + ["v(outp) = 6.010000e-01", "vdd#branch = -2.4e-03", "trim4 = 0.000000e+00",
       "xdut.xcore.xcap.xcf_p.p4 = 6.0e-01", "xreplica.rx1 = 8.3e-01"])


def test_nodesets_known():
    lines = trim.nodesets(OPERATING_POINT).splitlines()
    print(lines[:3])
    assert len(lines) == 26
    assert ".nodeset v(xdut.xcore.xota1.n3)=0.53" in lines
    assert ".nodeset v(outp)=0.601" in lines
    assert not any("xcap" in line or "trim" in line or "branch" in line or "xreplica" in line for line in lines)


def test_nodesets_garbled_value_fails():
    with pytest.raises(trim.TrimError):
        trim.nodesets(OPERATING_POINT + "\nxdut.xcore.xota2.x1 = nan")


def test_nodesets_too_few_nodes_fail():
    with pytest.raises(trim.TrimError):
        trim.nodesets("outp = 6.0e-01\noutn = 6.0e-01\n")


def test_code_lines_missing_name_fails(tmp_path):
    path = tmp_path / "parasitics.txt"
    path.write_text("".join(f"code {k} cf_top 1e-12 cf_bottom 1e-13\n" for k in range(32)))
    with pytest.raises(trim.TrimError, match="c1_side"):
        trim.read_code_lines(path, ("cf_top", "cf_bottom", "c1_side"))


# model bench: the transistors' best code, sought outward from the model's
def fake_sweep(corner, calls):
    def sweep(folder, header, netlist, root, codes):
        calls.append(list(codes))
        return [{"code": k, "f3db_hz": corner(k), "atten_db": 60.0, "peak_db": 0.1, "cm1_mv": 0.0, "cm2_mv": 0.0,
                 "dm1_mv": 0.0, "dm2_mv": 0.0, "tail1_ua": 200.0, "tail2_ua": 200.0} for k in codes]
    return sweep


@pytest.mark.parametrize("start", [0, 5, 13, 20, 31])
@pytest.mark.parametrize("scale", [1.004, 0.80, 1.25])
def test_model_bench_best_code_from_any_start(monkeypatch, start, scale):
    from model import bench

    def corner(k):
        return 4.24e6 * scale * 54 / (41 + k)

    calls = []
    monkeypatch.setattr(trim, "sweep", fake_sweep(corner, calls))
    found = bench.measure_trim("unused", {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, start)
    codes = sorted(found)
    index, error = trim.best_code([found[k] for k in codes])
    expected, expected_error = trim.best_code([corner(k) for k in range(32)])
    print(f"scale {scale}, start {start}: codes {codes[0]} to {codes[-1]} in {len(calls)} runs, best {codes[index]}")
    assert codes[index] == expected
    assert error == pytest.approx(expected_error)


def test_model_bench_refuses_a_rising_step(monkeypatch):
    from model import bench

    def corner(k):
        return 4.24e6 * 54 / (41 + k) * (1.05 if k == 14 else 1.0)

    monkeypatch.setattr(trim, "sweep", fake_sweep(corner, []))
    with pytest.raises(bench.BenchError):
        bench.measure_trim("unused", {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, 13)
