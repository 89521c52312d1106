# This script generated doc/noise.png, the input-referred noise spectrum at tt and ss_hot
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from bench_runs import read_columns, simulate  # noqa: E402

CORNERS = ["tt", "ss_hot"]
RUN = Path("build/plots/noise")


def read_spectrum(corner):
    data = read_columns("noise", RUN / "spec" / "noise" / corner / "noise_spectrum.txt", 3, 50)
    return data[:, 0], data[:, 1] * 1e9, data[:, 2] * 1e9


def main():
    parser = argparse.ArgumentParser(description="Input-referred noise plot at tt and ss_hot")
    parser.add_argument("--no-sim", action="store_true", help="read the runs already in build/plots/noise")
    parser.add_argument("--output", default="doc/noise.png")
    args = parser.parse_args()
    if not args.no_sim:
        simulate("noise", "noise", CORNERS, RUN)

    # draw both corners against the limit and the goal at 1 MHz
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange")):
        frequency, density, output = read_spectrum(corner)
        at_1m = np.interp(6, np.log10(frequency), density)
        axes.loglog(frequency, density, color=colour, linewidth=1.2,
                    label=f"{corner}, input-referred, {at_1m:.1f} nV/rtHz at 1 MHz")
        axes.loglog(frequency, output, color=colour, linewidth=0.8, linestyle="--",
                    label=f"{corner}, at the output")
    axes.plot([0.5e6, 2e6], [40, 40], color="black", linewidth=1.5, label="limit at 1 MHz, 40 nV/rtHz")
    axes.plot([0.5e6, 2e6], [25, 25], color="0.5", linewidth=1.5, label="goal at 1 MHz, 25 nV/rtHz")

    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(1, 3000)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/rtHz)")
    axes.set_title("Differential noise with ota2 extracted (noise bench)")
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    print(f"noise: wrote {args.output}")


if __name__ == "__main__":
    main()
