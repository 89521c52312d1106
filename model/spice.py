# ngspice runs and their output files

import math
import re
import subprocess

import numpy as np

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
FAILURE = re.compile(r"rror|aborted|iteration limit", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class OutputError(ValueError):
    pass


def run(deck, log):
    """Run one deck in batch mode in its own folder and return its log."""
    result = subprocess.run(["ngspice", "-b", str(deck.name)], cwd=deck.parent,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    failures = [line for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise SimulationError(f"{deck.name}: {failures[0].strip()} (see {log})")
    return text


def figures(text, names):
    """The named 'name = number' figures of a log, each found once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise OutputError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise OutputError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise OutputError(f"figure {name} is not finite: {value!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise OutputError(f"figures missing from the output: {', '.join(missing)}")
    return found


def _value(token, complex_values):
    try:
        if complex_values:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise OutputError(f"raw file value is not a number: {token!r}") from None


def read_raw(path):
    """Vectors of an ASCII raw file with one plot, by name."""
    with open(path) as file:
        text = file.read()
    head, separator, body = text.partition("\nValues:\n")
    if not separator:
        raise OutputError(f"{path}: no values section")

    # header fields and variable names
    fields = {}
    lines = head.splitlines()
    for number, line in enumerate(lines):
        if line == "Variables:":
            variable_lines = lines[number + 1:]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise OutputError(f"{path}: no variables section")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError):
        raise OutputError(f"{path}: header lacks its counts or flags") from None
    names = []
    for number, line in enumerate(variable_lines):
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise OutputError(f"{path}: garbled variable line {line!r}")
        names.append(words[1])
    if len(names) != count or count < 2 or points < 1:
        raise OutputError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")

    # one index and one value per variable at every point
    complex_values = "complex" in flags
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise OutputError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    values = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise OutputError(f"{path}: point {point} is labelled {row[0]!r}")
        values[point] = [_value(token, complex_values) for token in row[1:]]
    if not np.all(np.isfinite(values)):
        raise OutputError(f"{path}: a value is not finite")
    return {name: values[:, column] for column, name in enumerate(names)}
