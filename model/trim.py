# Trim sweep measurements

import argparse
import math
import os
import pathlib
import re
import sys

from . import decks, spice
from .design import DESIGN, NOMINAL_CORNER_HZ

ROOT = pathlib.Path(__file__).resolve().parent.parent
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

CODES = 32

# codes either side of the best one whose stopband is held
NEIGHBOURS = 3

# operating point limit, as the op rows of the filter benches
OP_LIMIT_MV = 30


class TrimError(ValueError):
    pass


CODE_FIGURES = ("f3db_hz", "atten_db", "peak_db", "cm1_mv", "cm2_mv", "dm1_mv", "dm2_mv", "tail1_ua", "tail2_ua")

# codes whose passband peaking is held: both ends and the untrimmed code
PEAK_CODES = (0, 13, 31)


def read_code_lines(path, names, codes=range(CODES)):
    """Lines of 'code K name value ...', one per code of codes in code order, each with every name."""
    codes = list(codes)
    rows = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) % 2 or words[0] != "code":
            raise TrimError(f"{path}:{number}: not a code line: {line!r}")
        try:
            values = {key: float(value) for key, value in zip(words[::2], words[1::2])}
        except ValueError as error:
            raise TrimError(f"{path}:{number}: {error}") from error
        missing = set(names) - set(values)
        if missing:
            raise TrimError(f"{path}:{number}: missing {sorted(missing)}")
        if not all(math.isfinite(value) for value in values.values()):
            raise TrimError(f"{path}:{number}: a value is not finite")
        code = values["code"]
        if code != int(code) or int(code) not in codes:
            raise TrimError(f"{path}:{number}: code {code} out of range")
        if int(code) in rows:
            raise TrimError(f"{path}:{number}: code {int(code)} twice")
        rows[int(code)] = values
    missing = sorted(set(codes) - set(rows))
    if missing:
        raise TrimError(f"{path}: codes {missing} missing")
    return [rows[code] for code in sorted(codes)]


def read_codes(path, codes=range(CODES)):
    """Rows of the trim deck's file, one per code in code order, each checked."""
    rows = read_code_lines(path, CODE_FIGURES, codes)
    for row in rows:
        if row["f3db_hz"] <= 0:
            raise TrimError(f"{path}: the -3 dB point of code {row['code']:.0f} was not found")
    return rows


def best_code(corners_hz, target_hz=NOMINAL_CORNER_HZ):
    """Code whose -3 dB frequency lies nearest the target, and its error in percent."""
    if len(corners_hz) == 0:
        raise TrimError("no codes")
    errors = [abs(value / target_hz - 1) * 100 for value in corners_hz]
    code = min(range(len(errors)), key=errors.__getitem__)
    return code, errors[code]


def steps_pct(corners_hz):
    """Fall of the -3 dB frequency from each code to the next, in percent of the lower code's."""
    if len(corners_hz) < 2:
        raise TrimError("a step needs two codes")
    return [(1 - after / before) * 100 for before, after in zip(corners_hz, corners_hz[1:])]


def monotonic(corners_hz):
    """Whether the -3 dB frequency falls with every code step."""
    return all(step > 0 for step in steps_pct(corners_hz))


def smallest_near(values, code, neighbours=NEIGHBOURS):
    """Smallest value over the codes within the given distance of one code."""
    if not 0 <= code < len(values):
        raise TrimError(f"code {code} out of range")
    return min(values[max(0, code - neighbours):code + neighbours + 1])


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise TrimError("no values")
    return max(values, key=abs)


def figures(rows, target_hz=NOMINAL_CORNER_HZ, untrimmed=None):
    untrimmed = DESIGN.untrimmed_code if untrimmed is None else untrimmed
    corners = [row["f3db_hz"] for row in rows]
    code, error = best_code(corners, target_hz)
    steps = steps_pct(corners)
    return {
        "f3db_untrimmed_mhz": corners[untrimmed] / 1e6,
        "best_code": code,
        "best_error_pct": error,
        "best_f3db_mhz": corners[code] / 1e6,
        "step_max_pct": max(steps),
        "step_min_pct": min(steps),
        "monotonic": int(monotonic(corners)),
        "atten_50m_near_best_db": smallest_near([row["atten_db"] for row in rows], code),
        "f3db_untrimmed_error_pct": (corners[untrimmed] / target_hz - 1) * 100,
        **{f"peak_code{peak_code}_db": rows[peak_code]["peak_db"] for peak_code in PEAK_CODES},
        **state_figures(rows),
    }


# tail current that the amplifiers are biased for
TAIL_UA = 200


def state_figures(rows):
    """The worst operating point over the codes: common modes, differential outputs and tails.

    Each tail figure is the code's current farthest from the bias current, with its sign kept.
    """
    found = {f"op_{name}": worst_signed([row[name] for row in rows])
             for name in ("cm1_mv", "cm2_mv", "dm1_mv", "dm2_mv")}
    for name in ("tail1_ua", "tail2_ua"):
        found[f"op_{name}"] = TAIL_UA + worst_signed([row[name] - TAIL_UA for row in rows])
    return found


def nodesets(text):
    """Nodesets from a printed operating point, less the trim pins and cap_array's nets, which follow the code."""
    lines = []
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(?:v\()?([\w.#]+?)\)? = (\S+)\s*", line)
        if match is None:
            continue
        name, value = match.groups()
        if "#" in name or ".xcap." in name or name.startswith(("trim", "xreplica")):
            continue
        try:
            number = float(value)
        except ValueError:
            raise TrimError(f"operating point of {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise TrimError(f"operating point of {name} is not finite")
        lines.append(f".nodeset v({name})={number:.6g}")
    if len(lines) < 20:
        raise TrimError(f"only {len(lines)} nodes in the operating point")
    return "\n".join(lines) + "\n"


# the code loop of benches/trim.sp, which a sweep over fewer codes rewrites
LOOP = "let k = 0\nwhile k < 32\n"


def sweep(folder, signoff_header, netlist, root=ROOT, codes=range(CODES)):
    """Run the trim deck at the given run of codes (every code by default) and return its rows.

    The first operating point starts from op_setup.inc and may need source stepping or the
    transient fallback. Its node voltages then seed every code's operating point, which
    converges directly from there in about 4 s instead of 20 to 60 s.
    """
    folder = pathlib.Path(folder)
    codes = list(codes)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)) or not 0 <= codes[0] <= codes[-1] < CODES:
        raise TrimError(f"codes {codes} are not a run within 0 to {CODES - 1}")
    text = decks.trim_sweep(signoff_header, netlist, root)
    setup = f".include {root}/benches/op_setup.inc\n"
    if setup not in text or ".control\n" not in text or LOOP not in text:
        raise TrimError("benches/trim.sp: no op_setup.inc include, control section or code loop")
    text = text.replace(LOOP, f"let k = {codes[0]}\nwhile k < {codes[-1] + 1}\n")

    # operating point at the untrimmed code
    head = text[:text.index(".control\n")]
    deck = folder / "trim_op.sp"
    deck.write_text(head + ".control\nop\nprint all > trim_op.txt\n.endc\n.end\n")
    print(f"trim: running {deck.name}", flush=True)
    spice.run(deck, folder / "trim_op.log")
    (folder / "trim_nodesets.inc").write_text(nodesets((folder / "trim_op.txt").read_text()))

    # each code
    deck = folder / "trim_sweep.sp"
    deck.write_text(text.replace(setup, f".include trim_nodesets.inc\n.include {root}/benches/ota2_tail.inc\n"))
    print(f"trim: running {deck.name}, codes {codes[0]} to {codes[-1]}", flush=True)
    spice.run(deck, folder / "trim_sweep.log")
    return read_codes(folder / "trim_codes.txt", codes)


def step_figures(rows):
    """The fall of the -3 dB frequency over a short run of codes, for a check of one step."""
    corners = [row["f3db_hz"] for row in rows]
    steps = steps_pct(corners)
    return {"f3db_first_mhz": corners[0] / 1e6, "f3db_last_mhz": corners[-1] / 1e6,
            "step_min_pct": min(steps), "monotonic": int(monotonic(corners)), **state_figures(rows)}


def main():
    parser = argparse.ArgumentParser(description="trim sweep at every code, or at a short run of codes")
    parser.add_argument("--codes", nargs=2, type=int, metavar=("FIRST", "LAST"),
                        help="sweep only these codes and the ones between")
    args = parser.parse_args()
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"trim: not run by signoff, {', '.join(missing)} unset", file=sys.stderr)
        return 1
    codes = range(args.codes[0], args.codes[1] + 1) if args.codes else range(CODES)
    try:
        rows = sweep(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     codes=codes)
        for row in rows:
            print(f"trim: code {row['code']:.0f}, {row['f3db_hz'] / 1e6:.4f} MHz, {row['atten_db']:.2f} dB at 50 MHz, "
                  f"peaking {row['peak_db']:.3f} dB, outputs {row['dm1_mv']:.2f} and {row['dm2_mv']:.2f} mV, "
                  f"tails {row['tail1_ua']:.1f} and {row['tail2_ua']:.1f} uA")
        found = step_figures(rows) if args.codes else figures(rows)
    except (TrimError, spice.SimulationError) as error:
        print(f"trim: failed, {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
