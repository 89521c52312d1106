# Bench runs behind the plots
import subprocess
import sys

import numpy as np


def simulate(tag, bench, corners, run):
    # run the bench at each corner, one at a time
    command = ["signoff", "sim", "signoff/txfilter.toml", bench, "--corner", ",".join(corners),
               "-j", "1", "--out", str(run)]
    print(f"{tag}: " + " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        sys.exit(f"{tag}: signoff sim ended with {result.returncode}")


def read_columns(tag, path, columns, least_points):
    """The numeric table that a bench wrote with wrdata, after its header line."""
    if not path.is_file():
        sys.exit(f"{tag}: no table at {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < least_points:
        sys.exit(f"{tag}: {path} does not hold {columns} columns of at least {least_points} points")
    print(f"{tag}: read {len(data)} points from {path}")
    return data
