# Model bench at one corner

import csv
import os
import pathlib
import re
import subprocess
import sys
from types import SimpleNamespace

import numpy as np

from . import decks, fit, measure, spice, trim
from .design import DESIGN, NOMINAL_CORNER_HZ
from .filter import Filter, Network
from .parameters import PLATES, Amplifier, Parameters, write

ROOT = pathlib.Path(__file__).resolve().parent.parent
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
               "SIGNOFF_VDD")

# limits on the operating points, as the op rows of the filter benches
OP_LIMIT_MV = 30

# the -3 dB readings of ngspice and of the raw file must agree this closely
READING_TOLERANCE = 1e-3

IMAGE_TONE_HZ = 1e6
IMAGE_HZ = 49e6
ATTENUATION_HZ = 50e6
NOISE_HZ = 1e6

# centres of the higher DAC images, where the record's bands rest on the model alone
HIGH_IMAGES_HZ = (100e6, 150e6, 200e6)

# codes either side of the model's best code where the transistors' best code is sought first
TRIM_WINDOW = 2


class BenchError(RuntimeError):
    pass


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"model: {text}", flush=True)


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff, {', '.join(missing)} unset")
    return {name: os.environ[name] for name in ENVIRONMENT}


def check_extracted(netlist):
    """Refuse a netlist whose ota2 is not the extracted layout."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^([^\n]*)\n\.subckt ota2 [^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise BenchError(f"{netlist}: no ota2")
    title, body = match.groups()
    parasitics = re.findall(r"^C\S*\s", body, re.M)
    if "extracted" not in title or not parasitics:
        raise BenchError(f"{netlist}: ota2 is not extracted")
    return len(parasitics)


def source_commit():
    """The checkout's commit, marked -dirty when tracked files differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"cannot read the commit of {ROOT}: {error}") from error
    return head + ("-dirty" if changed else "")


def simulate(folder, name, text, names):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    progress(f"running {deck.name}")
    log = spice.run(deck, folder / f"{name}.log")
    return spice.figures(log, names)


def check_operating_point(what, value_mv):
    if abs(value_mv) > OP_LIMIT_MV:
        raise BenchError(f"{what} lies {value_mv:.1f} mV from VDD/2, beyond {OP_LIMIT_MV} mV")


def measure_units(folder, env):
    text = decks.units(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], DESIGN)
    found = simulate(folder, "units", text, ("unit_ohm", "unit_end_f", "input_ohm", "input_end_f", "cap_f"))
    report("unit_resistor_ohm", found["unit_ohm"])
    report("input_resistor_ohm", found["input_ohm"])
    report("unit_capacitor_ff", found["cap_f"] * 1e15)
    report("resistor_end_ff", found["unit_end_f"] * 1e15)
    return found


def measure_parasitics(folder, env):
    """Each plate's capacitance to ground in cap_array at every code, by code."""
    text = decks.cap_parasitics(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    simulate(folder, "parasitics", text, ())
    rows = trim.read_code_lines(folder / "parasitics.txt", PLATES)
    for row in rows:
        negative = [name for name in PLATES if row[name] < 0]
        if negative:
            raise BenchError(f"negative plate capacitance {', '.join(negative)} at code {row['code']:.0f}")
    untrimmed = rows[DESIGN.untrimmed_code]
    for name in PLATES:
        report(f"{name}_pf", untrimmed[name] * 1e12)
    return {code: {name: row[name] for name in PLATES} for code, row in enumerate(rows)}


def measure_amplifier(stage, folder, env, network):
    text = decks.amplifier(stage, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], DESIGN.untrimmed_code)
    names = ("out_cm_mv", "out_cm_b_mv", "in_cm_mv", "power_mw", "ib_v", "noise_nv")
    found = simulate(folder, f"ota{stage}", text, names)
    check_operating_point(f"ota{stage} output common mode", found["out_cm_mv"])
    check_operating_point(f"ota{stage} output common mode in its second copy", found["out_cm_b_mv"])
    check_operating_point(f"ota{stage} input common mode", found["in_cm_mv"])

    # output resistance, input capacitance and the two-pole fit
    vectors = spice.read_raw(folder / f"ota{stage}.raw")
    freq = vectors["frequency"].real
    load = network.load_admittance(stage, freq)
    rout = fit.output_resistance(freq, vectors["impedance"], load)
    cin = fit.input_capacitance(freq, vectors["admittance"])
    gain, gbw, p2, error_db, error_deg = fit.fit_gain(freq, vectors["gain"], load, rout)
    amplifier = Amplifier(gain=gain, gbw_hz=gbw, p2_hz=p2, rout_ohm=rout, cin_f=cin,
                          noise_v=found["noise_nv"] * 1e-9)

    prefix = f"ota{stage}"
    report(f"{prefix}_a0_db", amplifier.gain_db)
    report(f"{prefix}_gbw_mhz", gbw / 1e6)
    report(f"{prefix}_p2_mhz", p2 / 1e6)
    report(f"{prefix}_rout_ohm", rout)
    report(f"{prefix}_cin_ff", cin * 1e15)
    report(f"{prefix}_noise_nv", found["noise_nv"])
    report(f"{prefix}_fit_error_db", error_db)
    report(f"{prefix}_fit_error_deg", error_deg)
    report(f"{prefix}_out_cm_mv", found["out_cm_mv"])
    report(f"{prefix}_power_mw", found["power_mw"])
    return amplifier, found


def measure_bias(folder, env, ib1_v, ib2_v):
    text = decks.bias(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ib1_v, ib2_v)
    found = simulate(folder, "bias", text, ("power_mw", "vcm_mv"))
    check_operating_point("vcm", found["vcm_mv"])
    report("bias_power_mw", found["power_mw"])
    return found["power_mw"]


def measure_filter(folder, env):
    text = decks.response(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT)
    names = ("op_cm1_mv", "op_cm2_mv", "op_dm1_mv", "op_dm2_mv", "f3db_hz")
    found = simulate(folder, "filter", text, names)
    check_operating_point("ota1 output common mode in the filter", found["op_cm1_mv"])
    check_operating_point("ota2 output common mode in the filter", found["op_cm2_mv"])
    check_operating_point("ota1 differential output in the filter", found["op_dm1_mv"])
    check_operating_point("ota2 differential output in the filter", found["op_dm2_mv"])
    report("filter_op_cm1_mv", found["op_cm1_mv"])
    report("filter_op_cm2_mv", found["op_cm2_mv"])

    vectors = spice.read_raw(folder / "filter.raw")
    freq = vectors["frequency"].real
    response = vectors["response"]
    corner = measure.corner_frequency(freq, response)
    if abs(corner / found["f3db_hz"] - 1) > READING_TOLERANCE:
        raise BenchError(f"-3 dB read as {corner:g} Hz from filter.raw "
                         f"and {found['f3db_hz']:g} Hz by ngspice")
    return freq, response, corner


def measure_trim(folder, env, start_code):
    """The transistors' -3 dB frequency at the codes around their best one, by code.

    The search starts from a window around the model's best code and widens it while the best
    code lies at an edge. The -3 dB frequency falls with every code (the trim bench's monotonic
    row, checked here within the window too), so the error against the target has one minimum
    and the best code inside the window is the best of all 32. That saves the full sweep,
    which the trim bench runs.
    """
    last_code = DESIGN.codes - 1
    corners = {}
    runs = [(max(0, start_code - TRIM_WINDOW), min(last_code, start_code + TRIM_WINDOW))]
    while runs:
        first, last = runs.pop()
        progress(f"sweeping the trim codes {first} to {last}")
        rows = trim.sweep(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT, range(first, last + 1))
        for row in rows:
            check_operating_point(f"ota1 output common mode at code {row['code']:.0f}", row["cm1_mv"])
            check_operating_point(f"ota2 output common mode at code {row['code']:.0f}", row["cm2_mv"])
            corners[int(row["code"])] = row["f3db_hz"]

        # widen toward the side where the best code sits at the edge
        codes = sorted(corners)
        index, _ = trim.best_code([corners[code] for code in codes])
        if index == 0 and codes[0] > 0:
            runs.append((max(0, codes[0] - TRIM_WINDOW), codes[0] - 1))
        elif index == len(codes) - 1 and codes[-1] < last_code:
            runs.append((codes[-1] + 1, min(last_code, codes[-1] + TRIM_WINDOW)))
    codes = sorted(corners)
    if not trim.monotonic([corners[code] for code in codes]):
        raise BenchError(f"the -3 dB frequency does not fall with every code from {codes[0]} to {codes[-1]}")
    return corners


def write_responses(path, freq, transistors, model):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["freq_hz", "transistor_db", "transistor_deg", "model_db", "model_deg"])
        columns = []
        for response in (transistors, model):
            columns.append(20 * np.log10(np.abs(response)))
            columns.append(np.degrees(np.unwrap(np.angle(response))))
        for row in zip(freq, *columns):
            writer.writerow([f"{value:.8g}" for value in row])


def save(folder, parameters, plates):
    """parameters.json with the plates by code, from which the record builds the same model."""
    path = folder / "parameters.json"
    write(parameters, path, plates)
    return path


def compare(folder, parameters, plates, freq, transistors, corner_hz):
    """The model at this corner against the transistors' response, written to responses.csv."""
    progress("evaluating the model")
    model = Filter(parameters, parasitics=plates)
    model_corner = model.corner_frequency()
    ideal_corner = model.ideal_amplifiers().corner_frequency()
    predicted = model.response(freq)
    write_responses(folder / "responses.csv", freq, transistors, predicted)

    report("f3db_mhz", corner_hz / 1e6)
    report("f3db_model_mhz", model_corner / 1e6)
    report("f3db_error_pct", measure.error_pct(model_corner, corner_hz))
    report("f3db_ideal_mhz", ideal_corner / 1e6)
    report("corner_shift_pct", (model_corner / ideal_corner - 1) * 100)
    report("corner_shift_nominal_pct", (model_corner / NOMINAL_CORNER_HZ - 1) * 100)
    report("gain_error_db", model.gain_error_db())
    report("gain_db", measure.passband_gain_db(freq, transistors))
    report("atten_50m_model_db", model.attenuation_db(ATTENUATION_HZ))
    report("atten_50m_db", measure.attenuation_db(freq, transistors, ATTENUATION_HZ))
    errors = []
    for image_hz in HIGH_IMAGES_HZ:
        label = f"atten_{image_hz / 1e6:g}m"
        at_model = model.attenuation_db(image_hz)
        at_transistors = measure.attenuation_db(freq, transistors, image_hz)
        report(f"{label}_model_db", at_model)
        report(f"{label}_db", at_transistors)
        errors.append(abs(at_model - at_transistors))
    report("atten_high_error_db", max(errors))
    image_freq = np.array([measure.REFERENCE_HZ, IMAGE_TONE_HZ, IMAGE_HZ])
    image = 20 * np.log10(np.abs(model.response(image_freq)))
    report("image_rej_model_db", image[1] - image[2])
    at_tone = measure.attenuation_db(freq, transistors, IMAGE_TONE_HZ)
    report("image_rej_db", measure.attenuation_db(freq, transistors, IMAGE_HZ) - at_tone)
    report("noise_1m_model_nv", model.input_noise([NOISE_HZ])[0] * 1e9)
    resistors = ("rin", "rf", "r1", "r2", "r3")
    report("noise_1m_resistors_nv", model.input_noise([NOISE_HZ], only=resistors)[0] * 1e9)
    report("noise_1m_otas_nv", model.input_noise([NOISE_HZ], only=("ota1", "ota2"))[0] * 1e9)
    return model


def run():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    progress(f"corner {corner}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C")
    parasitics = check_extracted(env["SIGNOFF_NETLIST"])
    progress(f"ota2 is extracted, {parasitics} parasitic capacitors")
    commit = source_commit()
    progress(f"commit {commit}")

    # block simulations
    units = measure_units(folder, env)
    values = dict(corner=corner, commit=commit, temperature_c=float(env["SIGNOFF_TEMP"]), vdd_v=float(env["SIGNOFF_VDD"]),
                  resistor_unit_ohm=units["unit_ohm"], input_resistor_ohm=units["input_ohm"],
                  resistor_end_f=units["unit_end_f"], input_resistor_end_f=units["input_end_f"],
                  capacitor_unit_f=units["cap_f"])
    plates = measure_parasitics(folder, env)
    network = Network(SimpleNamespace(**values), parasitics=plates[DESIGN.untrimmed_code])
    ota1, found1 = measure_amplifier(1, folder, env, network)
    ota2, found2 = measure_amplifier(2, folder, env, network)
    bias_power = measure_bias(folder, env, found1["ib_v"], found2["ib_v"])
    report("blocks_power_mw", found1["power_mw"] + found2["power_mw"] + bias_power)
    parameters = Parameters(**values, ota1=ota1, ota2=ota2)

    save(folder, parameters, plates)

    # the filter itself
    freq, transistors, corner_hz = measure_filter(folder, env)
    model = compare(folder, parameters, plates, freq, transistors, corner_hz)

    # best trim code of the model against the transistors
    model_corners = [model.at_code(code).corner_frequency() for code in range(DESIGN.codes)]
    model_best, model_error = trim.best_code(model_corners)
    transistor_corners = measure_trim(folder, env, model_best)
    codes = sorted(transistor_corners)
    index, transistor_error = trim.best_code([transistor_corners[code] for code in codes])
    transistor_best = codes[index]
    report("best_code", transistor_best)
    report("best_code_model", model_best)
    report("best_code_diff", abs(model_best - transistor_best))
    report("best_error_pct", transistor_error)
    report("best_error_model_pct", model_error)


def main():
    try:
        run()
    except (BenchError, spice.SimulationError, ValueError) as error:
        print(f"model: failed, {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
