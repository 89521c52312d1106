# This script generated doc/response.png, the filter's response at the five sign-off corners
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from bench_runs import read_columns, simulate  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUN = Path("build/plots/ac")


def read_response(corner):
    data = read_columns("response", RUN / "spec" / "ac" / corner / "response.txt", 3, 100)
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description="AC response plot over the sign-off corners")
    parser.add_argument("--no-sim", action="store_true", help="read the runs already in build/plots/ac")
    parser.add_argument("--output", default="doc/response.png")
    args = parser.parse_args()
    if not args.no_sim:
        simulate("response", "ac", CORNERS, RUN)

    # draw every corner against the limits
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for corner in CORNERS:
        frequency, gain = read_response(corner)
        axes.semilogx(frequency, gain, label=corner, linewidth=1.2)
    axes.axvspan(3e6, 6e6, color="0.9", zorder=0, label="-3 dB window, 3 to 6 MHz")
    axes.plot([50e6, 200e6], [-48, -48], color="black", linestyle="--", linewidth=1,
              label="48 dB below the passband from 50 MHz")
    axes.axhline(-3, color="0.5", linestyle=":", linewidth=1)

    axes.set_xlim(1e4, 2e8)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain from the DAC EMF (dB)")
    axes.set_title("Response with ota2 extracted (ac bench)")
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    print(f"response: wrote {args.output}")


if __name__ == "__main__":
    main()
