"""Long record spectrum

Generates doc/record_spectrum.png, the spectrum of one long modulated record at the DAC and at the
filter output, at tt and at the corner with the worst image band.
"""
import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import record, signals, spectrum  # noqa: E402

RATE = signals.DAC_RATE * spectrum.OVERSAMPLING
TOP_HZ = 200e6


def level_dbv(measured):
    return 10 * np.log10(np.maximum(measured.density * measured.resolution_hz, 1e-30))


def main():
    parser = argparse.ArgumentParser(description="Long record spectrum")
    parser.add_argument("output", type=pathlib.Path, nargs="?", default=pathlib.Path("doc/record_spectrum.png"))
    parser.add_argument("--signal", default="gfsk_2m", help="gfsk_1m, gfsk_2m or dpsk8")
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/txfilter"),
                        help="sign-off run whose model bench gives the parameters")
    parser.add_argument("--butterworth", action="store_true",
                        help="draw the analytic Butterworth stand-in instead of the model")
    args = parser.parse_args()

    # Pick the signal
    chosen = [item for item in signals.records() if item.name == args.signal]
    if not chosen:
        parser.error(f"no signal {args.signal}")
    signal = chosen[0]

    # Pick the corners to draw
    if args.butterworth:
        responses = {"stand-in": record.butterworth()}
        traces = ["stand-in"]
        source = "analytic Butterworth stand-in, not the model"
    else:
        commit = record.head_commit()
        responses = {corner: record.model_response(corner, args.run, commit) for corner in record.CORNERS}
        print("record_spectrum: finding the worst corner")
        results = {corner: record.measure(signal, response) for corner, response in responses.items()}
        worst = record.worst_corner(results)
        traces = ["tt"] if worst == "tt" else ["tt", worst]
        source = f"model of commit {commit[:7]}"

    # Run the record at each drawn corner
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for index, corner in enumerate(traces):
        print(f"record_spectrum: {signal.name} at {corner}")
        _, _, dac, filtered = record.run(signal, responses[corner])
        shown = dac.freq_hz <= TOP_HZ
        if index == 0:
            axes.plot(dac.freq_hz[shown] / 1e6, level_dbv(dac)[shown], color="0.6", linewidth=0.6,
                      label="DAC output")
        axes.plot(filtered.freq_hz[shown] / 1e6, level_dbv(filtered)[shown], linewidth=0.6,
                  color=("C0", "C3")[index], label=f"filter output, {corner}")

    axes.set_xlim(0, TOP_HZ / 1e6)
    axes.set_ylim(-220, 0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel(f"Power in {dac.resolution_hz / 1e3:.1f} kHz (dBV)")
    axes.set_title(f"{signal.title}, {source}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"record_spectrum: wrote {args.output}, {args.output.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
