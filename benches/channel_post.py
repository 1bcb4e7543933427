"""Figures of the whole-channel transients: calibration time, residual, transimpedance, supply."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import waveform as wf  # noqa: E402

# These follow benches/channel.sp.
TONE_START = 14e-6
TONE_FREQUENCY = 100e3
TONE_AMPLITUDE = 10e-6
TONE_PERIODS = 2
TONE_SETTLE = 2e-6
SOURCE_OFFSET = 5e-6
CODE_STEP = 1e-6
CODE_BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]
CODES = [f"v({bit})" for bit in CODE_BITS]
MIDSCALE = 31.5
TOP_CODE = 63


def expected_code(source_offset, code_step):
    """Code that the centred search ends on with ideal parts.

    While cal_en is high the DAC holds the output half a step low, and the search keeps the
    last code whose output is not above zero, so a source exactly on a decision keeps the
    higher code.
    """
    if not (math.isfinite(source_offset) and math.isfinite(code_step)) or code_step <= 0:
        raise wf.MeasurementError(f"no expected code for offset {source_offset} and step {code_step}")
    # rounded so that a ratio like 2 * 5e-6 / 1e-6 lands on its decision exactly
    position = MIDSCALE + 0.5 - round(2 * source_offset / code_step, 9)
    return min(TOP_CODE, max(0, math.floor(position)))


def calibration(path, vdd, window_end=None, enables=1, channel="", source_offset=SOURCE_OFFSET, supply="i(vdd)"):
    """Calibration time, residual, supply current and final code of a channel record.

    en must rise enables times before done, and the calibration time counts from its last rise.
    channel is the suffix of the channel's own nets in a pair's record (_i, _q), and a record
    with no supply of the channel's own gives supply=None.
    """
    codes = [f"v({bit}{channel})" for bit in CODE_BITS]
    outp, outn, done_net = f"v(outp{channel})", f"v(outn{channel})", f"v(done{channel})"
    names = [outp, outn, "v(en)", done_net] + ([supply] if supply else []) + codes
    data = wf.read_wrdata(path, names)
    time = data["time"]
    vout = data[outp] - data[outn]
    half = vdd / 2

    first = wf.crossing(time, data["v(en)"], half, rising=True)
    done = wf.crossing(time, data[done_net], half, rising=True, after=first)
    rises = [rise for rise in wf.crossings(time, data["v(en)"], half, rising=True) if rise < done]
    if len(rises) != enables:
        raise wf.MeasurementError(f"en rose {len(rises)} times before done, not {enables}")
    enabled = rises[-1]
    window_start = done + 1e-6
    window_stop = min(done + 3e-6, time[-1] if window_end is None else window_end)
    if window_stop - window_start < 0.5e-6:
        raise wf.MeasurementError(f"calibration ended at {done * 1e6:.2f} us, too late for the residual window")

    residual = wf.mean(time, vout, window_start, window_stop)
    levels = [float(wf.resample(time, data[name], done + 0.5e-6, done + 0.6e-6, 2)[1][0]) for name in codes]

    # 2Rf of offset over Rf a code step leaves the expected code independent of Rf
    expected = expected_code(source_offset, CODE_STEP)
    figures = {
        "done_us": (done - enabled) * 1e6,
        "residual_mv": abs(residual) * 1e3,
        "residual_signed_mv": residual * 1e3,
    }
    if supply:
        figures["idd_ma"] = -wf.mean(time, data[supply], window_start, window_stop) * 1e3
    figures["final_code"] = wf.decode(levels, half)
    figures["expected_code"] = expected
    return figures, time, vout


def measure(path, vdd):
    figures, time, vout = calibration(path, vdd, window_end=TONE_START)
    amplitude, _ = wf.tone(time, vout, TONE_FREQUENCY, TONE_START + TONE_SETTLE, TONE_PERIODS)
    figures["zt_db"] = wf.transimpedance_db(amplitude, TONE_AMPLITUDE)
    return figures


def measure_glitch(path, vdd):
    """benches/glitch.sp: en rises, drops for a short pulse during the search, and rises again."""
    return calibration(path, vdd, enables=2)[0]


if __name__ == "__main__":
    if sys.argv[1:] == ["glitch"]:
        wf.post("glitch", measure_glitch)
    else:
        wf.post("channel", measure)
