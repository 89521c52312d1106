#!/usr/bin/env python3
"""Datasheet row tables, written to doc/datasheet_rows.md from a sign-off run"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
PLACE = re.compile(r"^(\w+)(?:, (\w+) of (\d+) samples| sample (\d+))?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NOT_MEASURED = "not measured"


class RunError(Exception):
    pass


def read_config(path):
    """Rows and corners of a configuration and of the files it includes."""
    config = tomllib.loads(path.read_text())
    corners = list(config.get("corner", []))
    included = []
    for name in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        part = tomllib.loads((ROOT / name).read_text())
        corners += part.get("corner", [])
        included += part.get("spec", [])
    return [corner["name"] for corner in corners], included, config.get("spec", [])


def read_values(path):
    """Entries of a run's values.csv as {row: [(corner, sample, value)]}."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    if not text.endswith("\n"):
        raise RunError(f"{path} does not end with a line break, so it is truncated")

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise RunError(f"{path} does not start with the header {','.join(HEADER)}")

    entries = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise RunError(f"{path}:{number}: {len(fields)} fields instead of {len(HEADER)}")
        row, where, value, unit, _ = fields
        place = PLACE.match(where)
        if not row or place is None:
            raise RunError(f"{path}:{number}: cannot read the row {row!r} at {where!r}")
        corner, _, _, sample = place.groups()
        if value.strip():
            try:
                value = float(value)
            except ValueError as error:
                raise RunError(f"{path}:{number}: {value!r} is not a number") from error
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: {value!r} is not a finite number")
        else:
            value = None
        entries.setdefault(row, []).append((corner, int(sample) if sample else None, value, unit))
    return entries


def check_entries(spec, entries, corners):
    """Each entry of a row must be at one of its corners, in its unit, and complete."""
    name = spec["name"]
    wanted = spec.get("corners", corners)
    per_corner = spec["samples"] if "samples" in spec and "statistic" not in spec else 1
    for corner, _, _, unit in entries:
        if corner not in wanted:
            raise RunError(f"row {name}: entry at {corner}, which is not among its corners")
        if unit != spec.get("unit", unit):
            raise RunError(f"row {name}: unit {unit!r} where the row has {spec['unit']!r}")
    if entries and len(entries) != len(wanted) * per_corner:
        raise RunError(f"row {name}: {len(entries)} entries where {len(wanted) * per_corner} are due, "
                       "so the run is incomplete")


def margin(spec, value):
    """Distance of a figure inside its nearest limit, negative outside."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides)


def worst(spec, entries):
    """The measured entry nearest its limit, the first of equals, and the unmeasured places."""
    measured = [entry for entry in entries if entry[2] is not None]
    missing = [entry for entry in entries if entry[2] is None]
    if not measured:
        return None, missing
    return min(measured, key=lambda entry: margin(spec, entry[2])), missing


def number(value):
    return f"{value:.4g}"


def limit_text(spec, corners):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])} {unit}"
    elif "min" in spec:
        text = f"at least {number(spec['min'])} {unit}"
    else:
        text = f"at most {number(spec['max'])} {unit}"
    if spec.get("corners", corners) != corners:
        text += f", {' and '.join(spec['corners'])} only"
    return text


def statistic_text(spec):
    if "samples" not in spec:
        return ""
    if "statistic" in spec:
        return f"{spec['statistic']} of {spec['samples']} samples at each corner"
    return f"every one of {spec['samples']} samples at each corner"


def place_text(entry, spec):
    corner, sample, _, _ = entry
    if sample is not None:
        return f"{corner}, sample {sample}"
    return corner


def origin_text(spec, netlists):
    extracted = [cell for cell, kind in netlists.items() if kind == "extracted"]
    transistors = "transistors, " + (" and ".join(extracted) + " extracted" if extracted else "schematic only")
    if spec["figure"].startswith("model."):
        return f"model against {transistors}"
    return transistors


def read_netlists(run):
    """Which blocks the run simulated from their schematics and which extracted."""
    folder = run / "netlists"
    if not folder.is_dir():
        raise RunError(f"{folder} is missing, so the origin of the figures is unknown")
    kinds = {}
    for path in sorted(folder.glob("*.spice")):
        cell, _, rest = path.name.partition(".")
        kinds[cell] = "schematic" if rest == "schematic.spice" else "extracted"
    if not kinds:
        raise RunError(f"{folder} holds no netlist")
    return kinds


def row_line(spec, entries, corners, netlists):
    check_entries(spec, entries, corners)
    pick, missing = worst(spec, entries)
    about = spec.get("about", "").split(". ")[0].rstrip(".")
    statistic = statistic_text(spec)
    if statistic:
        about += f" ({statistic})"
    if pick is None:
        figure, place, status = NOT_MEASURED, "", NOT_MEASURED
    else:
        figure = f"{number(pick[2])} {spec.get('unit', '')}".strip()
        place = place_text(pick, spec)
        met = all(margin(spec, entry[2]) >= 0 for entry in entries if entry[2] is not None)
        status = "met" if met else "missed"
        if spec.get("stretch"):
            status = f"goal, {status}"
        if missing:
            status += f", {NOT_MEASURED} at " + ", ".join(place_text(entry, spec) for entry in missing)
    cells = [f"`{spec['name']}`", about, limit_text(spec, corners), figure, place,
             origin_text(spec, netlists), status]
    return "| " + " | ".join(cells) + " |"


def table(specs, values, corners, netlists):
    lines = ["| Row | What it is | Limit | Worst | At | Origin | Status |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        lines.append(row_line(spec, values.get(spec["name"], []), corners, netlists))
    return lines


def read_figures(log):
    """Figures printed as name = number in a bench's log, or none if there is no log."""
    figures = {}
    if not log.is_file():
        return figures
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def power_table(values, run):
    """Supply power by block at tt, the OTAs from the model bench and the total from the power row."""
    total = [entry[2] for entry in values.get("power", []) if entry[0] == "tt" and entry[2] is not None]
    total = total[0] if total else None
    model = read_figures(run / "spec" / "model" / "tt" / "run.log")
    ota1 = model.get("ota1_power_mw")
    ota2 = model.get("ota2_power_mw")
    rest = total - ota1 - ota2 if None not in (total, ota1, ota2) else None

    def shown(value):
        return NOT_MEASURED if value is None else f"{value:.3g}"

    return ["| Block | Power at tt (mW) | Source |",
            "|---|---|---|",
            f"| ota1 | {shown(ota1)} | model bench, `ota1_power_mw` |",
            f"| ota2 | {shown(ota2)} | model bench, `ota2_power_mw` |",
            f"| bias_tree and the vcm divider | {shown(rest)} | total less both OTAs |",
            f"| Total | {shown(total)} | row `power` (start-up bench) |"]


def generate(run, config, label):
    corners, locked, own = read_config(config)
    values = read_values(run / "spec" / "values.csv")
    known = {spec["name"] for spec in locked + own}
    unknown = sorted(set(values) - known)
    if unknown:
        raise RunError(f"rows {', '.join(unknown)} of the run are not in {config.name}")
    netlists = read_netlists(run)

    lines = [f"Generated by `doc/tables.py` from {label}. Do not edit.", "",
             "# Sign-off rows", "",
             "The worst figure of each row is the one nearest its limit over the corners "
             f"({', '.join(corners)}) and, where a row has samples, over the samples.", "",
             "## Rows of the specification", ""]
    lines += table(locked, values, corners, netlists)
    lines += ["", "## Rows of the project", ""]
    lines += table(own, values, corners, netlists)
    lines += ["", "## Supply power by block", ""]
    lines += power_table(values, run)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/txfilter", help="folder of a sign-off run")
    parser.add_argument("--config", default="signoff/txfilter.toml")
    parser.add_argument("--label", help="the run's name for the first line, for example its commit")
    parser.add_argument("--output", default="doc/datasheet_rows.md")
    args = parser.parse_args()

    run = Path(args.run)
    label = args.label or f"the sign-off run in `{args.run}`"
    print(f"tables: reading {run / 'spec' / 'values.csv'}")
    try:
        text = generate(run, ROOT / args.config, label)
    except RunError as error:
        sys.exit(f"tables: {error}")
    Path(args.output).write_text(text)
    print(f"tables: wrote {args.output}")


if __name__ == "__main__":
    main()
