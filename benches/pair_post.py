"""Figures of the pair's calibration transient: each channel's time, residual and code, and the ring."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import channel_post  # noqa: E402
from measure import waveform as wf  # noqa: E402

# These follow benches/pair_cal.sp.
SOURCE_OFFSETS = {"i": 5e-6, "q": -5e-6}


def measure(path, vdd):
    figures = {}
    done = []
    for channel, offset in SOURCE_OFFSETS.items():
        alone, _, _ = channel_post.calibration(path, vdd, channel=f"_{channel}", source_offset=offset, supply=None)
        figures[f"done_{channel}_us"] = alone["done_us"]
        figures[f"residual_{channel}_mv"] = alone["residual_mv"]
        figures[f"residual_{channel}_signed_mv"] = alone["residual_signed_mv"]
        figures[f"code_{channel}"] = alone["final_code"]
        done.append(alone["done_us"])

    # ring voltage during both searches, and the supply current after them
    data = wf.read_wrdata(path, ["v(vdd)", "v(vss)", "i(vsupply)", "v(en)", "v(cal_en_i)"])
    time = data["time"]
    ring = data["v(vdd)"] - data["v(vss)"]
    enabled = wf.crossing(time, data["v(en)"], vdd / 2, rising=True)
    start = wf.crossing(time, data["v(cal_en_i)"], vdd / 2, rising=True, after=enabled)
    stop = enabled + min(done) * 1e-6
    _, samples = wf.resample(time, ring, start, stop, 20000)
    inside = ring[(time > start) & (time < stop)]
    figures["ring_search_ptp_mv"] = float(np.ptp(np.concatenate([samples, inside]))) * 1e3
    after = enabled + max(done) * 1e-6
    figures["ring_mean_mv"] = wf.mean(time, ring, after + 1e-6, after + 3e-6) * 1e3
    figures["supply_ma"] = -wf.mean(time, data["i(vsupply)"], after + 1e-6, after + 3e-6) * 1e3
    if not all(np.isfinite(value) for value in figures.values()):
        raise wf.MeasurementError("a figure is not finite")
    return figures


if __name__ == "__main__":
    wf.post("pair_cal", measure)
