import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
REPLICAS = {"xr0": "xm0", "xrc0": "xmc0", "xr1": "xm1", "xr11": "xm11"}
SIZE = re.compile(r"\b(w|l|ng|m)=(\S+)")


def sizes(text, names):
    """Size parameters of the named device lines of a netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in names:
            found[words[0]] = dict(SIZE.findall(line.split(";")[0]))
    missing = set(names) - set(found)
    if missing:
        raise ValueError(f"no device line for {sorted(missing)}")
    return found


def replica_mismatches(bench_text, block_text):
    """Replicas in benches/ota2_replicas.inc whose sizes differ from their devices in ota2."""
    replicas = sizes(bench_text, REPLICAS)
    devices = sizes(block_text, REPLICAS.values())
    return [name for name, device in REPLICAS.items() if replicas[name] != devices[device]]


# ota2 replicas of the benches
def test_replicas_follow_ota2():
    bench = (ROOT / "benches" / "ota2_replicas.inc").read_text()
    block = (ROOT / "ip" / "ota2.sp").read_text()
    print("comparing the ota2 replicas with ip/ota2.sp")
    assert replica_mismatches(bench, block) == []


def test_replica_size_change_caught():
    bench = (ROOT / "benches" / "ota2_replicas.inc").read_text()
    block = (ROOT / "ip" / "ota2.sp").read_text()
    changed = re.sub(r"^(xm1 .*?)w=(\S+)u", r"\1w=9\2u", block, flags=re.M)
    assert changed != block
    assert replica_mismatches(bench, changed) == ["xr1"]


def test_replica_missing_fails():
    block = (ROOT / "ip" / "ota2.sp").read_text()
    with pytest.raises(ValueError):
        replica_mismatches("* no replicas\n", block)
