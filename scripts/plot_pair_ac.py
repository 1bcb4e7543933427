"""Histograms of the pair's gain and phase difference at 100 kHz, and the image rejection they allow, from a `make pair_ac` run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NAMES = ["gain_error_pct", "phase_error_deg", "irr_db"]
LABELS = {"gain_error_pct": "gain of q against i, error (%)", "phase_error_deg": "phase of q against i (°)",
          "irr_db": "image rejection allowed (dB)"}


def sample_figures(log):
    """The figures that one sample's deck echoed, every one of NAMES present once and finite."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in NAMES:
            if match.group(1) in figures:
                sys.exit(f"{log} prints {match.group(1)} twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES if name not in figures or not np.isfinite(figures[name])]
    if missing:
        sys.exit(f"{log} gives no {', '.join(missing)}")
    return figures


def load(run, corner, count):
    logs = sorted(Path(run).glob(f"{corner}_sample_*/run.log"))
    if len(logs) != count:
        sys.exit(f"{len(logs)} samples of {corner} under {run}, not {count}: run make pair_ac")
    return {name: np.array([sample_figures(log)[name] for log in logs]) for name in NAMES}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the pair_ac bench's run folder, holding CORNER_sample_N/")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ss_hot"])
    parser.add_argument("--samples", type=int, default=40)
    args = parser.parse_args()

    data = {corner: load(args.run, corner, args.samples) for corner in args.corners}
    for corner, values in data.items():
        gain, phase, irr = values["gain_error_pct"], values["phase_error_deg"], values["irr_db"]
        print(f"{corner}: {args.samples} samples")
        print(f"  gain error: mean {gain.mean():+.4f} %, sigma {gain.std(ddof=1):.4f} %, worst {gain[np.argmax(np.abs(gain))]:+.4f} %")
        print(f"  phase error: mean {phase.mean():+.4f} deg, sigma {phase.std(ddof=1):.4f} deg, worst {phase[np.argmax(np.abs(phase))]:+.4f} deg")
        print(f"  image rejection: median {np.median(irr):.1f} dB, least {irr.min():.1f} dB")

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for axis, name in zip(axes, NAMES):
        for corner, values in data.items():
            axis.hist(values[name], bins=12, histtype="step", lw=1.2, label=corner)
        axis.set_xlabel(LABELS[name])
        axis.set_ylabel("samples")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"ORIT I/Q pair at 100 kHz, {args.samples} mismatch samples a corner (make pair_ac)", fontsize=10)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
