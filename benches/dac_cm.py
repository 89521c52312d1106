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

# shifts of each bench, the transients on coarser grids because each of their runs takes minutes
BENCHES = {"headroom": SHIFTS_MV, "startup": list(range(-100, 101, 20)), "hd3": list(range(-100, 101, 50))}

# rows of sweeps/dac_cm.toml: (min, max)
PARTS = ("tail", "cmtail", "pair", "cascode")
LIMITS = {f"headroom_{part}_{ota}": (LIMIT_MV, None) for part in PARTS for ota in ("ota1", "ota2")}
LIMITS.update({f"headroom_tone_{part}_{ota}": (LIMIT_MV, None) for part in PARTS for ota in ("ota1", "ota2")})
LIMITS.update({"startup": (None, 5.0), "startup_vod1": (-30.0, 30.0), "startup_vod2": (-30.0, 30.0)})

# rows of each bench, which every one of its shifts must carry
ROWS = {"headroom": sorted(row for row in LIMITS if row.startswith("headroom_") and "_tone_" not in row),
        "hd3": sorted(row for row in LIMITS if row.startswith("headroom_tone_")),
        "startup": sorted(row for row in LIMITS if row.startswith("startup"))}


def run_corner(corner, out, jobs):
    margins = {}
    for bench, grid in BENCHES.items():
        shifts = ",".join(f"{mv / 1000:g}" for mv in grid)
        folder = out / bench
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
                   "--at", f"dac_shift={shifts}", "--out", str(folder), "-j", str(jobs)]
        print(f"dac_cm: {bench} at {corner}, {len(grid)} shifts from {grid[0]} to {grid[-1]} mV",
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


def row_range(margins, row):
    """Shifts either side of zero up to which one row holds, on the grid that carries it."""
    grid = sorted(mv for mv in margins if row in margins[mv])
    if 0 not in grid or failing_rows(margins[0], [row]):
        return None
    ends = []
    for step in (-1, 1):
        index = grid.index(0)
        while 0 <= index + step < len(grid) and not failing_rows(margins[grid[index + step]], [row]):
            index += step
        ends.append((grid[index], 0 <= index + step < len(grid)))
    return ends


def find_range(margins, rows):
    """The shifts up to which every row holds, each end with the rows that cut it there."""
    ranges = {row: row_range(margins, row) for row in rows}
    if any(found is None for found in ranges.values()):
        return None
    ends = []
    for side, pick in ((0, max), (1, min)):
        end = pick(ranges[row][side][0] for row in rows)
        cut = [row for row in rows if ranges[row][side] == (end, True)]
        ends.append((end, ", ".join(cut) if cut else "end of sweep"))
    return ends


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner (repeatable), default all five")
    parser.add_argument("--out", default="build/dac_cm", help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once for each bench")
    args = parser.parse_args()

    results = {}
    for corner in args.corner or CORNERS:
        margins = run_corner(corner, Path(args.out) / corner, args.jobs)

        # check that every shift of each bench carries each of its rows
        missing = [f"{bench} at {mv} mV" for bench, grid in BENCHES.items() for mv in grid
                   if not set(ROWS[bench]) <= set(margins.get(mv, {}))]
        if missing:
            sys.exit(f"dac_cm: {corner} lacks figures of {', '.join(missing)}")
        results[corner] = (margins, sorted(LIMITS))

    # print the range of each corner, for every row and for each OTA alone
    print()
    print(f"{'Corner':<8} {'Rows':<7} {'Low (mV)':>8}  {'Limited by':<24} {'High (mV)':>9}  Limited by")
    for corner, (margins, rows) in results.items():
        for group in ("all", "ota1", "ota2", "tone", "startup"):
            if group == "all":
                chosen = rows
            elif group == "startup":
                chosen = ROWS["startup"]
            elif group == "tone":
                chosen = ROWS["hd3"]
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
