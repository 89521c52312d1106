import pytest

from benches import dac_cm

GOOD = {row: 80.0 for row in dac_cm.LIMITS if row.startswith("headroom")}
GOOD.update({"startup": 2.0, "startup_vod1": 0.0, "startup_vod2": 0.0})
ROWS = sorted(GOOD)


def sweep(changes):
    """Figures at every shift, with some rows changed from a shift outward."""
    margins = {mv: dict(GOOD) for mv in dac_cm.SHIFTS_MV}
    for (row, start), value in changes.items():
        for mv in dac_cm.SHIFTS_MV:
            if (start < 0 and mv <= start) or (start > 0 and mv >= start):
                margins[mv][row] = value
    return margins


def test_startup_limits():
    print("checking the start-up limits")
    assert dac_cm.failing_rows({**GOOD, "startup": 12.0}, ROWS) == ["startup"]
    assert dac_cm.failing_rows({**GOOD, "startup": 4.9}, ROWS) == []
    assert dac_cm.failing_rows({**GOOD, "startup_vod2": -45.0}, ROWS) == ["startup_vod2"]
    assert dac_cm.failing_rows({**GOOD, "headroom_pair_ota1": 49.0}, ROWS) == ["headroom_pair_ota1"]


def test_range_from_startup_and_headroom():
    print("finding a range cut by start-up below and by headroom above")
    margins = sweep({("startup", -70): 12.0, ("headroom_cascode_ota2", 80): 40.0})
    assert dac_cm.find_range(margins, ROWS) == [(-60, "startup"), (70, "headroom_cascode_ota2")]


def test_range_swapped_ends():
    print("finding a range cut by headroom below and by start-up above")
    margins = sweep({("headroom_tail_ota1", -90): 40.0, ("startup_vod1", 30): 300.0})
    assert dac_cm.find_range(margins, ROWS) == [(-80, "headroom_tail_ota1"), (20, "startup_vod1")]


def test_range_with_the_tone_on_its_own_grid():
    print("finding a range cut by a tone row known on its own coarser grid")
    margins = sweep({("headroom_cascode_ota1", 60): 40.0})
    tone = "headroom_tone_cascode_ota1"
    tone_rows = [row for row in ROWS if row.startswith("headroom_tone_")]
    for mv in dac_cm.SHIFTS_MV:
        for row in tone_rows:
            del margins[mv][row]
    for mv in dac_cm.BENCHES["hd3"]:
        margins.setdefault(mv, {}).update({row: 80.0 for row in tone_rows})
        if mv >= 40:
            margins[mv][tone] = 30.0
    last_held = max(mv for mv in dac_cm.BENCHES["hd3"] if mv < 40)
    assert dac_cm.find_range(margins, ROWS) == [(-100, "end of sweep"), (last_held, tone)]


def test_garbled_place_fails(tmp_path):
    print("reading a values file with a place that is not a shift")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nstartup,tt dac_on=2e-06,1.5,us,schematic\n")
    with pytest.raises(SystemExit):
        dac_cm.read_values(values, "tt")
