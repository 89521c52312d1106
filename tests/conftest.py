import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchFailed(Exception):
    pass


MAY_FAIL = {"loop": ("fcv", "phv")}

# The stand-ins have no kit devices, so the state include reads each tail from a current
# source at the same place in the hierarchy.
KIT_TAIL = re.compile(r"@n\.(\{\$core\}\.xota\d)\.xm0\.nsg13_lv_nmos\[ids\]")
STATE_INCLUDE = ".include benches/op_state.inc"

# The stand-ins lack most nodes of the starting point and the ota2 replicas, and converge
# without them.
SETUP = re.compile(r"^\.include benches/op_setup\w*\.inc\n", re.MULTILINE)
REPLICA_TAIL = "@n.xreplica.xr0.nsg13_lv_nmos[ids]"


def errors(log, bench):
    """Error lines of a run, less the measures that the bench may miss."""
    allowed = MAY_FAIL.get(bench, ())
    found = []
    for line in log.splitlines():
        if "rror" not in line:
            continue
        words = line.replace("(", " ").split()
        if "measure" in words and any(name in words for name in allowed):
            continue
        found.append(line)
    return found


def state_lines():
    """The state include, with the stand-ins' tail sources in place of the kit's devices."""
    text = (ROOT / "benches" / "op_state.inc").read_text()
    text, count = KIT_TAIL.subn(r"@i.\1.im0[current]", text)
    if count != 1 or REPLICA_TAIL not in text:
        raise BenchFailed("op_state.inc: the tail probes of ota1 and of ota2's replica are not both found")
    text = text.replace(REPLICA_TAIL, "@i.{$core}.xota2.im0[current]")
    return text


def run_bench(bench, case, params, workdir, extra=""):
    """Run a bench deck with a stand-in for its block and return its figures."""
    if shutil.which("ngspice") is None:
        raise BenchFailed("ngspice is not installed")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    block = re.search(r"^\.include ip/\w+\.sp$", deck, re.M)
    if block is None:
        raise BenchFailed(f"{bench}: no block include to replace")
    title, body = deck.split("\n", 1)
    body = body.replace(block.group(0), f".include {CASES / case}")
    body = re.sub(r"^\.include ip/\w+\.sp\n", "", body, flags=re.M)
    body = body.replace(STATE_INCLUDE, state_lines())
    body = SETUP.sub("", body)
    body = body.replace(".include benches/", f".include {ROOT / 'benches'}/")
    header = ".temp 27\n.param vdd=1.2\n" + "".join(f".param {k}={v}\n" for k, v in params.items())
    path = workdir / f"{bench}.sp"
    path.write_text(title + "\n" + header + extra + body)

    print(f"running {bench} on {case} {params}")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "HOME": str(workdir)})
    log = result.stdout + result.stderr
    (workdir / f"{bench}.log").write_text(log)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if result.returncode != 0 or errors(log, bench):
        raise BenchFailed(f"{bench} on {case}: exit {result.returncode}\n{log[-2000:]}")
    return figures


@pytest.fixture
def bench(tmp_path):
    def run(name, case, extra="", **params):
        return run_bench(name, case, params, tmp_path, extra)
    return run
