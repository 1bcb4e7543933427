"""Datasheet curves from a run of the orit configuration: transimpedance and input noise."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import waveform as wf  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def curves(run, bench, column):
    data = {}
    for corner in CORNERS:
        path = Path(run) / bench / corner / f"{bench}.txt"
        try:
            record = wf.read_wrdata(path, ["frequency", column])
        except wf.MeasurementError as error:
            sys.exit(str(error))
        data[corner] = (record["frequency"], record[column])
    return data


def plot(data, scale, ylabel, title, png, log_y=False):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, (frequency, value) in data.items():
        axes.semilogx(frequency, value * scale, lw=1.0, label=corner)
    if log_y:
        axes.set_yscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of the run, such as build/signoff/orit/spec")
    parser.add_argument("out", help="folder for the pictures")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)

    plot(curves(args.run, "ac", "zt"), 1.0, "Zt (dBΩ)", "ORIT transimpedance, extracted core", Path(args.out) / "transimpedance.png")
    plot(
        curves(args.run, "noise", "inoise_spectrum"),
        1e12,
        "input noise (pA/√Hz)",
        "ORIT input-referred noise at code 21, extracted core",
        Path(args.out) / "input_noise.png",
        log_y=True,
    )


if __name__ == "__main__":
    main()
