#!/usr/bin/env python3
"""DAC common-mode range of the input-stage headroom and of the start-up"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

CONFIG = "sweeps/dac_cm.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SHIFTS_MV = list(range(-100, 101, 10))
LIMIT_MV = 50.0
BENCHES = ["headroom", "startup"]

# rows of sweeps/dac_cm.toml: (min, max)
LIMITS = {f"headroom_{part}_{ota}": (LIMIT_MV, None)
          for part in ("tail", "cmtail", "pair", "cascode") for ota in ("ota1", "ota2")}
LIMITS.update({"startup": (None, 5.0), "startup_vod1": (-30.0, 30.0), "startup_vod2": (-30.0, 30.0)})


def run_corner(corner, out):
    shifts = ",".join(f"{mv / 1000:g}" for mv in SHIFTS_MV)
    margins = {}
    for bench in BENCHES:
        folder = out / bench
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
                   "--at", f"dac_shift={shifts}", "--out", str(folder), "-j", "2"]
        print(f"dac_cm: {bench} at {corner}, {len(SHIFTS_MV)} shifts from {SHIFTS_MV[0]} to {SHIFTS_MV[-1]} mV",
              flush=True)
        result = subprocess.run(command, capture_output=True, text=True)

        # accept a missed row (exit 1) and stop on any other failure
        if result.returncode not in (0, 1):
            sys.exit(f"dac_cm: signoff failed on {bench} at {corner}:\n{result.stdout}{result.stderr}")
        for shift_mv, values in read_values(folder / "spec" / "values.csv", corner).items():
            margins.setdefault(shift_mv, {}).update(values)
    return margins


def read_values(path, corner):
    if not path.is_file():
        sys.exit(f"dac_cm: no values at {path}")
    margins = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            where = row["where"].split()
            if where[0] != corner or len(where) != 2 or not where[1].startswith("dac_shift="):
                sys.exit(f"dac_cm: unexpected place {row['where']!r} in {path}")
            shift_mv = round(float(where[1].split("=")[1]) * 1000)
            margins.setdefault(shift_mv, {})[row["row"]] = float(row["value"])
    return margins


def failing_rows(margins, rows):
    failing = []
    for row in rows:
        low, high = LIMITS[row]
        if (low is not None and margins[row] < low) or (high is not None and margins[row] > high):
            failing.append(row)
    return failing


def find_range(margins, rows):
    # walk out from zero shift until a row drops under its limit
    if failing_rows(margins[0], rows):
        return None
    ends = []
    for step in (-1, 1):
        index = SHIFTS_MV.index(0)
        while 0 <= index + step < len(SHIFTS_MV) and not failing_rows(margins[SHIFTS_MV[index + step]], rows):
            index += step
        if 0 <= index + step < len(SHIFTS_MV):
            limited_by = ", ".join(failing_rows(margins[SHIFTS_MV[index + step]], rows))
        else:
            limited_by = "end of sweep"
        ends.append((SHIFTS_MV[index], limited_by))
    return ends


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner (repeatable), default all five")
    parser.add_argument("--out", default="build/dac_cm", help="folder for the runs")
    args = parser.parse_args()

    results = {}
    for corner in args.corner or CORNERS:
        margins = run_corner(corner, Path(args.out) / corner)

        # check that every shift carries every row
        rows = sorted(margins.get(0, {}))
        missing = [mv for mv in SHIFTS_MV if mv not in margins or sorted(margins[mv]) != rows]
        if missing or rows != sorted(LIMITS):
            sys.exit(f"dac_cm: {corner} lacks figures at {missing} mV")
        results[corner] = (margins, rows)

    # print the range of each corner, for every row and for each OTA alone
    print()
    print(f"{'Corner':<8} {'Rows':<7} {'Low (mV)':>8}  {'Limited by':<24} {'High (mV)':>9}  Limited by")
    for corner, (margins, rows) in results.items():
        for group in ("all", "ota1", "ota2", "startup"):
            if group == "all":
                chosen = rows
            elif group == "startup":
                chosen = [row for row in rows if row.startswith("startup")]
            else:
                chosen = [row for row in rows if row.endswith("_" + group)]
            ends = find_range(margins, chosen)
            if ends is None:
                failing = ", ".join(failing_rows(margins[0], chosen))
                print(f"{corner:<8} {group:<7} {'none':>8}  {'':<24} {'none':>9}  {failing} out of limits at zero shift")
                continue
            (low, low_row), (high, high_row) = ends
            print(f"{corner:<8} {group:<7} {low:>8}  {low_row:<24} {high:>9}  {high_row}")


if __name__ == "__main__":
    main()
