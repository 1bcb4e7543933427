"""Plot the calibration transient of a channel run: output offset and DAC code against time."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import waveform as wf  # noqa: E402

CODES = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="channel.txt written by benches/channel.sp")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="ORIT calibration at tt (channel drawn as one cell)")
    args = parser.parse_args()

    try:
        data = wf.read_wrdata(args.data, ["v(outp)", "v(outn)", "v(en)", "v(done)"] + CODES)
    except wf.MeasurementError as error:
        sys.exit(str(error))
    time = data["time"] * 1e6
    vout = (data["v(outp)"] - data["v(outn)"]) * 1e3
    code = sum((data[name] > args.vdd / 2).astype(int) << (5 - index) for index, name in enumerate(CODES))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time, vout, lw=0.8)
    top.axhline(15, color="grey", ls=":", lw=0.8)
    top.axhline(-15, color="grey", ls=":", lw=0.8)
    top.set_ylabel("outp - outn (mV)")
    top.set_ylim(-250, 250)
    top.set_title(args.title)
    bottom.step(time, code, where="post", lw=0.8, label="code")
    bottom.plot(time, (data["v(en)"] > args.vdd / 2) * 63, lw=0.8, ls="--", label="en")
    bottom.plot(time, (data["v(done)"] > args.vdd / 2) * 60, lw=0.8, ls="-.", label="done")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="right")
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
