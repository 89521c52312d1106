import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
COUNT = re.compile(r"^(LU\.[ab]) (\d+)$")

# KLayout's Python, as the Makefile picks it
PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or "python3"


def far_parts(script, tmp_path):
    """Draw ota2 with the given layout script and count the parts of active area beyond LU.a and LU.b."""
    gds = tmp_path / "ota2.gds"
    subprocess.run([PYTHON, str(script), str(gds)], check=True, cwd=tmp_path, capture_output=True)
    run = subprocess.run([PYTHON, str(ROOT / "tests" / "latchup.py"), str(gds)],
                         check=True, capture_output=True, text=True)
    print(run.stdout)
    counts = {}
    for line in run.stdout.splitlines():
        if line.startswith("  LU."):
            continue
        match = COUNT.match(line)
        assert match, f"unparsed line from tests/latchup.py: {line!r}"
        counts[match[1]] = int(match[2])
    assert set(counts) == {"LU.a", "LU.b"}, f"tests/latchup.py gave {counts}"
    return counts


# every part of ota2's transistors within the kit's latch-up distance of a tie
def test_ota2_latchup_spacing(tmp_path):
    assert far_parts(ROOT / "layout" / "ota2.py", tmp_path) == {"LU.a": 0, "LU.b": 0}


# the top NMOS row without its upper taps, which the latch-up count must find
def test_top_row_taps_dropped_caught(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "ota2_top_row_taps_dropped.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], check=True, cwd=tmp_path)
    assert far_parts(tmp_path / "layout" / "ota2.py", tmp_path)["LU.b"] > 0
