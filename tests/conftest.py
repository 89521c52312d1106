import math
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
# without them. They have no trim switches either, whose probes the switch bench keeps in
# an include of its own.
SETUP = re.compile(r"^\.include benches/(op_setup\w*|ota2_tail|ota2_replicas|switch_ron)\.inc\n", re.MULTILINE)
REPLICA_TAIL = "@n.xreplica.xr0.nsg13_lv_nmos[ids]"

# The I/Q pair's replicas stand for ota2 of the channel named in their suffix.
PAIR_REPLICA_TAIL = re.compile(r"@n\.xreplica_([iq])\.xr0\.nsg13_lv_nmos\[ids\]")

# The stand-ins give each saturation voltage as a node vdss inside the device's instance,
# and save every vector, because their saves would name the kit's devices.
KIT_VDSS = re.compile(r"@n\.([\w.{}$]+)\.nsg13_lv_nmos\[vdss\]")
SAVE = re.compile(r"^save .*\n", re.MULTILINE)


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


def stand_in_tails(body):
    """The deck with every tail probe on the stand-ins' sources, and saves that keep them."""
    body = KIT_TAIL.sub(r"@i.\1.im0[current]", body).replace(REPLICA_TAIL, "@i.{$core}.xota2.im0[current]")
    body = PAIR_REPLICA_TAIL.sub(r"@i.xiq.xcore_\1.xota2.im0[current]", body)

    def save(match):
        probes = [word for word in match.group(0).split()[1:] if word.startswith("@i.")]
        return f"save all {' '.join(probes)}\n" if probes else ""
    return SAVE.sub(save, body)


def swap_pins(deck, first, second):
    """The deck with two pins of the block swapped on its xdut line."""
    lines = deck.splitlines(keepends=True)
    found = [number for number, line in enumerate(lines) if line.lower().startswith("xdut ")]
    if len(found) != 1:
        raise BenchFailed(f"{len(found)} xdut lines where one is needed to swap pins")
    words = lines[found[0]].split()
    if words.count(first) != 1 or words.count(second) != 1:
        raise BenchFailed(f"pins {first} and {second} are not both on the xdut line")
    swapped = {first: second, second: first}
    lines[found[0]] = " ".join(swapped.get(word, word) for word in words) + "\n"
    return "".join(lines)


def run_bench(bench, case, params, workdir, extra="", swap=None):
    """Run a bench deck with a stand-in for its block and return its figures."""
    if shutil.which("ngspice") is None:
        raise BenchFailed("ngspice is not installed")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    if swap:
        deck = swap_pins(deck, *swap)
    block = re.search(r"^\.include ip/\w+\.sp$", deck, re.M)
    if block is None:
        raise BenchFailed(f"{bench}: no block include to replace")
    title, body = deck.split("\n", 1)
    body = body.replace(block.group(0), f".include {CASES / case}")
    body = re.sub(r"^\.include ip/\w+\.sp\n", "", body, flags=re.M)
    body = body.replace(STATE_INCLUDE, state_lines())
    body = SETUP.sub("", body)
    body = stand_in_tails(body)
    body = KIT_VDSS.sub(r"v(\1.vdss)", body)
    body = body.replace(".include benches/", f".include {ROOT / 'benches'}/")
    header = ".temp 27\n.param vdd=1.2\n" + "".join(f".param {k}={v}\n" for k, v in params.items())

    # repeat the parameters at the end, where they override a deck's own defaults
    overrides = "".join(f".param {k}={v}\n" for k, v in params.items())
    body = re.sub(r"^\.end\s*$", lambda _: overrides + ".end", body, flags=re.M)
    path = workdir / f"{bench}.sp"
    path.write_text(title + "\n" + header + extra + body)

    print(f"running {bench} on {case} {params}")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "HOME": str(workdir)})
    log = result.stdout + result.stderr
    (workdir / f"{bench}.log").write_text(log)
    if result.returncode != 0 or errors(log, bench):
        raise BenchFailed(f"{bench} on {case}: exit {result.returncode}\n{log[-2000:]}")
    return read_figures(result.stdout, f"{bench} on {case}")


def read_figures(text, where):
    """Figures printed as name = number; a garbled or infinite one fails the run."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchFailed(f"{where}: {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise BenchFailed(f"{where}: {name} is not finite: {value}")
        figures[name] = number
    return figures


@pytest.fixture
def bench(tmp_path):
    def run(name, case, extra="", swap=None, **params):
        return run_bench(name, case, params, tmp_path, extra, swap)
    return run
