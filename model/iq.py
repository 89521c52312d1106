# I/Q pair of the filter

import argparse
import math
import sys

import numpy as np

from .design import DESIGN
from .filter import Filter

# frequencies of the I/Q budget rows
BUDGET_HZ = (1e6, 2e6)
SUPPRESSION_LIMIT_DB = 40.0
SAMPLES_PER_SET = 30

# kit mismatch: rppd for a unit of 2 um by 15.2 um, and cap_cmim as 1 % over the square root of
# the unit area in um2
RPPD_SIGMA = 0.0030
RPPD_REFERENCE_UM2 = 2.0 * 15.2
CMIM_SIGMA_UM = 0.01

SEED = 1
DRAWS = 2000
TAIL_DRAWS = 10 ** 6


def _checked(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is not finite: {values!r}")
    if positive and np.any(values <= 0):
        raise ValueError(f"{name} must be positive: {values!r}")
    return values


def difference(first, second):
    """Gain (dB) and phase (deg) of the second channel's response against the first's."""
    first = np.asarray(first, dtype=complex)
    second = np.asarray(second, dtype=complex)
    if first.shape != second.shape:
        raise ValueError(f"responses of {first.shape} and {second.shape} points")
    for name, response in (("first response", first), ("second response", second)):
        if not np.all(np.isfinite(response)):
            raise ValueError(f"{name} is not finite")
        if np.any(response == 0):
            raise ValueError(f"{name} is zero, so no difference can be taken")
    ratio = second / first
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def channel_difference(model, first, second, freq_hz):
    """Gain (dB) and phase (deg) of one channel against the other, each with its own element scales.

    model: the filter that both channels share (parameters, plates and code); first and second:
    the relative value of each element (filter.ELEMENTS) in each channel.
    """
    freq = _checked("frequency", np.atleast_1d(freq_hz), positive=True)
    return difference(model.with_scales(first).response(freq), model.with_scales(second).response(freq))


def sideband_suppression_db(gain_ratio, phase_deg):
    """Unwanted sideband below the wanted one, 10 log10((1 + 2g cos p + g^2)/(1 - 2g cos p + g^2)).

    Equal channels (g = 1, p = 0) give infinity.
    """
    gain = _checked("gain ratio", gain_ratio, positive=True)
    phase = np.radians(_checked("phase difference", phase_deg))

    # Write both terms as squares so that a small error keeps its precision.
    spread = 4 * gain * np.sin(phase / 2) ** 2
    wanted = (1 + gain) ** 2 - spread
    unwanted = (1 - gain) ** 2 + spread
    with np.errstate(divide="ignore"):
        ratio = np.divide(wanted, unwanted, out=np.full(np.broadcast(wanted, unwanted).shape, np.inf),
                          where=unwanted > 0)
        result = 10 * np.log10(ratio)
    return float(result) if result.ndim == 0 else result


def suppression_of_difference(gain_db, phase_deg):
    """Sideband suppression from a gain difference in dB and a phase difference in degrees."""
    return sideband_suppression_db(10 ** (_checked("gain difference", gain_db) / 20), phase_deg)


# mismatch of the kit's resistors and capacitors
def resistor_sigma(width_um, length_um):
    """Relative sigma of one rppd resistor, scaled from the kit's unit by the square root of area."""
    area = _checked("resistor size", [width_um, length_um], positive=True).prod()
    return RPPD_SIGMA * math.sqrt(RPPD_REFERENCE_UM2 / area)


def capacitor_unit_sigma(side_um):
    """Relative sigma of one square cap_cmim unit."""
    return CMIM_SIGMA_UM / float(_checked("capacitor side", side_um, positive=True))


def draw_channel(rng, design=DESIGN):
    """Relative element values of one channel's differential half circuit, one draw.

    Each side's resistors and every capacitor unit get a draw of their own. The half circuit sees
    the mean of the two sides (to first order), and C1 lies across the sides as one bank.
    """
    unit = design.capacitor_side_um
    sigmas = {"rin": resistor_sigma(design.resistor_width_um, design.input_resistor_length_um)}
    for name in ("rf", "r1", "r2", "r3"):
        sigmas[name] = resistor_sigma(design.resistor_width_um, design.resistor_length_um)
    scales = {name: 1 + sigma * rng.standard_normal(2).mean() for name, sigma in sigmas.items()}

    # capacitor units connected at the untrimmed code, both sides for Cf and C2
    counts = {"cf": 2 * design.feedback_units, "c2": 2 * design.biquad_feedback_units, "c1": design.shunt_units}
    for name, count in counts.items():
        side = design.shunt_side_um if name == "c1" else unit
        scales[name] = 1 + capacitor_unit_sigma(side) * rng.standard_normal(count).mean()
    return scales


def expected_mismatch(model, draws=DRAWS, seed=SEED, freq_hz=BUDGET_HZ, design=DESIGN):
    """I-Q gain and phase difference of drawn channel pairs, and their suppression, at each frequency."""
    if draws < 2 or draws != int(draws):
        raise ValueError(f"draws must be a whole number of at least 2: {draws!r}")
    rng = np.random.default_rng(seed)
    freq = _checked("frequency", np.atleast_1d(freq_hz), positive=True)
    gains, phases = [], []
    for _ in range(int(draws)):
        gain, phase = channel_difference(model, draw_channel(rng, design), draw_channel(rng, design), freq)
        gains.append(gain)
        phases.append(phase)
    gains, phases = np.array(gains), np.array(phases)
    below = share_below(gains, phases, rng)
    return {"freq_hz": freq, "gain_db": gains, "phase_deg": phases,
            "suppression_db": suppression_of_difference(gains, phases),
            "gain_sigma_db": gains.std(axis=0, ddof=1), "phase_sigma_deg": phases.std(axis=0, ddof=1),
            "sample_below": below, "set_below": 1 - (1 - below) ** SAMPLES_PER_SET}


def share_below(gains_db, phases_deg, rng, draws=TAIL_DRAWS):
    """Share of pairs under the suppression limit at any of the frequencies (columns).

    A few thousand pairs seldom reach the limit, so the share is read from a normal fit to the drawn
    differences, which are linear in the small element errors.
    """
    gains_db, phases_deg = np.atleast_2d(gains_db), np.atleast_2d(phases_deg)
    joint = np.hstack([_checked("gain differences", gains_db), _checked("phase differences", phases_deg)])
    fitted = rng.multivariate_normal(joint.mean(axis=0), np.cov(joint, rowvar=False), size=draws)
    columns = gains_db.shape[1]
    suppression = suppression_of_difference(fitted[:, :columns], fitted[:, columns:])
    return float(np.mean(np.min(suppression, axis=1) < SUPPRESSION_LIMIT_DB))


def main(argv=None):
    from .parameters import read, read_plates

    parser = argparse.ArgumentParser(prog="python -m model.iq", description="Expected I-Q mismatch from the model")
    parser.add_argument("parameters", help="parameters.json of the model bench, with its plates")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    try:
        model = Filter(read(args.parameters), parasitics=read_plates(args.parameters))
        print(f"iq: {args.draws} channel pairs at {model.parameters.corner}, seed {args.seed}", flush=True)
        found = expected_mismatch(model, args.draws, args.seed)
    except (OSError, ValueError) as error:
        print(f"iq: {error}", file=sys.stderr)
        return 1
    print(f"iq: resistor sigma {100 * resistor_sigma(DESIGN.resistor_width_um, DESIGN.resistor_length_um):.3f} %, "
          f"capacitor unit sigma {100 * capacitor_unit_sigma(DESIGN.capacitor_side_um):.3f} %")
    for index, freq in enumerate(found["freq_hz"]):
        label = f"{freq / 1e6:g}m"
        print(f"iq_gain_sigma_{label}_db = {found['gain_sigma_db'][index]:.6g}")
        print(f"iq_phase_sigma_{label}_deg = {found['phase_sigma_deg'][index]:.6g}")
        print(f"iq_sbs_worst_{label}_db = {found['suppression_db'][:, index].min():.6g}")
    print(f"iq_sample_below_pct = {100 * found['sample_below']:.6g}")
    print(f"iq: {100 * found['set_below']:.3g} % of sets of {SAMPLES_PER_SET} pairs have one under "
          f"{SUPPRESSION_LIMIT_DB:g} dB", flush=True)
    print(f"iq_set_below_pct = {100 * found['set_below']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
