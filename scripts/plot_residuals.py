"""Histogram of the modelled residual after calibration, from a `make yield` run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder holding CORNER_residuals.npy")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ss_hot"])
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.4))
    bins = np.arange(-20, 20.5, 0.5)
    for corner in args.corners:
        path = Path(args.run) / f"{corner}_residuals.npy"
        if not path.is_file():
            sys.exit(f"{path} is missing: run make yield")
        residuals = np.load(path)
        axes.hist(residuals, bins=bins, histtype="step", lw=1.2, label=f"{corner}, {len(residuals)} channels")
    for limit in (-15, 15):
        axes.axvline(limit, color="grey", ls=":", lw=0.8)
    axes.set_xlabel("residual output offset after calibration (mV)")
    axes.set_ylabel("channels")
    axes.set_title("ORIT calibration residual, model (make yield)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
