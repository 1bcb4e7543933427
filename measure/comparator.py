"""Comparator decisions read from a transient record."""

import math

import numpy as np

from measure.waveform import MeasurementError


def falling_edges(time, value, level):
    """Every time the record falls through level, linearly interpolated."""
    above = value > level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    return [float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])) for k in edges]


def strobes(time, clock, enable, level):
    """Falling clock edges while enable is high: the instants at which the comparator decides."""
    return [edge for edge in falling_edges(time, clock, level) if np.interp(edge, time, enable) > level]


def levels_at(time, value, instants):
    return [float(np.interp(instant, time, value)) for instant in instants]


def strobe_levels(data, vdd, count, span):
    """Strobe instants while cal_en is high, and outp - outn at each.

    There must be count strobes, and the output common mode must lie within span of vdd/2 at
    each, or the channel is not running.
    """
    time = data["time"]
    half = vdd / 2
    instants = strobes(time, data["v(clk)"], data["v(cal_en)"], half)
    if len(instants) != count:
        raise MeasurementError(f"{len(instants)} strobes while cal_en was high, not {count}")
    common = (data["v(outp)"] + data["v(outn)"]) / 2
    if any(abs(level - half) > span for level in levels_at(time, common, instants)):
        raise MeasurementError("the output common mode is far from vdd/2 at a strobe: the channel is not running")
    return instants, levels_at(time, data["v(outp)"] - data["v(outn)"], instants)


def trip_point(levels, decided_high):
    """Midpoint between the highest level decided low and the lowest decided high.

    Returns the trip point and that bracket's two ends. A search that never decided both ways,
    or decisions that contradict each other, leave no trip point.
    """
    if len(levels) != len(decided_high) or not all(map(math.isfinite, levels)):
        raise MeasurementError("levels and decisions do not match")
    low = [level for level, high in zip(levels, decided_high) if not high]
    high = [level for level, high in zip(levels, decided_high) if high]
    if not low or not high:
        raise MeasurementError("the decisions never went both ways")
    below, above = max(low), min(high)
    if below >= above:
        raise MeasurementError(f"a decision low at {below:g} lies above one high at {above:g}")
    return (below + above) / 2, below, above


def decision_delay(time, output, strobe, level, rising, limit):
    """Time from the strobe until output crosses level in the given direction, at most limit."""
    after = (time > strobe) & (time <= strobe + limit)
    index = np.nonzero(after)[0]
    if len(index) < 2:
        raise MeasurementError(f"no record within {limit:g} s of the strobe at {strobe:g} s")
    start = max(index[0] - 1, 0)
    window_time, window_value = time[start : index[-1] + 1], output[start : index[-1] + 1]
    above = window_value > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    edges = [k for k in edges if window_time[k + 1] > strobe]
    if not edges:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} decision within {limit:g} s of {strobe:g} s")
    k = edges[0]
    crossing = window_time[k] + (level - window_value[k]) * (window_time[k + 1] - window_time[k]) / (
        window_value[k + 1] - window_value[k]
    )
    return float(crossing - strobe)
