"""Figures of the crosstalk bench: q's output during i's strobes, and i's tone at q's output."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import channel_post  # noqa: E402
from measure import waveform as wf  # noqa: E402

# These follow benches/crosstalk.sp, whose tone is benches/channel.sp's.
STROBES = 6
IDLE_EDGES = 4
DECISION = 0.3e-6


def edge_ptp(time, value, edges, length):
    """Largest peak-to-peak swing of value over length after each edge."""
    swings = []
    for edge in edges:
        _, samples = wf.resample(time, value, edge, edge + length, 2000)
        inside = value[(time > edge) & (time < edge + length)]
        swings.append(float(np.ptp(np.concatenate([samples, inside]))))
    return max(swings)


def measure(path, vdd):
    figures, time, vout_i = channel_post.calibration(path, vdd, window_end=channel_post.TONE_START, channel="_i", supply=None)
    data = wf.read_wrdata(path, ["v(outp_q)", "v(outn_q)", "v(clk)", "v(cal_en_i)", "v(en)"])
    vout_q = data["v(outp_q)"] - data["v(outn_q)"]
    half = vdd / 2

    # i strobes on the falling clk edges while its cal_en is high; after done, the same edges strobe nothing
    enabled = wf.crossing(time, data["v(en)"], half, rising=True)
    search = wf.crossing(time, data["v(cal_en_i)"], half, rising=True, after=enabled)
    done = enabled + figures["done_us"] * 1e-6
    falling = wf.crossings(time, data["v(clk)"], half, rising=False, after=search)
    strobes = [edge for edge in falling if edge < done]
    if len(strobes) != STROBES:
        raise wf.MeasurementError(f"{len(strobes)} strobes of i, not {STROBES}")
    idle = [edge for edge in falling if done < edge < channel_post.TONE_START - DECISION]
    if len(idle) != IDLE_EDGES:
        raise wf.MeasurementError(f"{len(idle)} idle falling edges before the tone, not {IDLE_EDGES}")

    # i's tone at both outputs
    start = channel_post.TONE_START + channel_post.TONE_SETTLE
    amplitude_i, _ = wf.tone(time, vout_i, channel_post.TONE_FREQUENCY, start, channel_post.TONE_PERIODS)
    amplitude_q, _ = wf.tone(time, vout_q, channel_post.TONE_FREQUENCY, start, channel_post.TONE_PERIODS)
    if amplitude_q <= 0:
        raise wf.MeasurementError("no tone at q's output")

    return {
        "done_i_us": figures["done_us"],
        "code_i": figures["final_code"],
        "q_strobe_ptp_mv": edge_ptp(time, vout_q, strobes, DECISION) * 1e3,
        "q_idle_edge_ptp_mv": edge_ptp(time, vout_q, idle, DECISION) * 1e3,
        "q_search_ptp_mv": edge_ptp(time, vout_q, [search], done - search) * 1e3,
        "tone_i_mv": amplitude_i * 1e3,
        "tone_q_uv": amplitude_q * 1e6,
        "tone_isolation_db": 20 * math.log10(amplitude_i / amplitude_q),
    }


if __name__ == "__main__":
    wf.post("crosstalk", measure)
