"""Waveform measurements for the ORIT benches."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} holds fewer than two complete rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in names + ["time"] if name in header}


def write_wrdata(path, columns):
    """Write columns, time first, in the layout that read_wrdata reads."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _window(time, start, stop):
    if not np.all(np.diff(time) >= 0):
        raise MeasurementError("time does not increase")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    return start, stop


def resample(time, value, start, stop, points=4096):
    _window(time, start, stop)
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, value)


def mean(time, value, start, stop):
    """Time average, exact for the piecewise-linear record of a variable-step simulator."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start))


def tone(time, value, frequency, start, periods):
    """Amplitude and phase (sine reference) of one frequency over whole periods, with DC removed."""
    if periods < 1 or int(periods) != periods:
        raise MeasurementError("the tone is fitted over a whole number of periods")
    stop = start + periods / frequency
    grid, samples = resample(time, value, start, stop)
    omega = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.sin(omega), np.cos(omega), np.ones_like(grid)])
    (s, c, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(s, c)), float(math.atan2(c, s))


def harmonic_dbc(time, value, frequency, start, periods, order):
    fundamental, _ = tone(time, value, frequency, start, periods)
    harmonic, _ = tone(time, value, order * frequency, start, periods * order)
    if fundamental == 0:
        raise MeasurementError("no fundamental")
    return 20 * math.log10(max(harmonic, 1e-30) / fundamental)


def crossings(time, value, level, rising=True, after=None):
    """Every time the record crosses level in the given direction, linearly interpolated."""
    start = time[0] if after is None else after
    above = value > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > start))[0]
    return [float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])) for k in edges]


def crossing(time, value, level, rising=True, after=None):
    """First time the record crosses level in the given direction."""
    found = crossings(time, value, level, rising, after)
    if not found:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    return found[0]


def settling_time(time, value, final, tolerance, start):
    """Time from start until value stays within tolerance of final to the end of the record."""
    if time[-1] <= start:
        raise MeasurementError("the record ends before the start")
    outside = np.nonzero((np.abs(value - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError("the value never settles within the record")
    return float(time[last + 1] - start)


def decode(levels, threshold):
    """Binary code from logic levels, most significant first."""
    code = 0
    for level in levels:
        code = 2 * code + int(level > threshold)
    return code


def transimpedance_db(voltage_amplitude, current_amplitude):
    if current_amplitude <= 0 or voltage_amplitude <= 0:
        raise MeasurementError("transimpedance needs two positive amplitudes")
    return 20 * math.log10(voltage_amplitude / current_amplitude)


def worst(values, key=abs):
    """The value whose key is largest; every value must be a finite number."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite values to choose from")
    return max(values, key=key)


def signoff_run():
    """The run folder and supply that signoff gives a post script or command bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        sys.exit("SIGNOFF_VDD is not set")
    return folder, vdd


def post(bench, measure):
    """Run a bench's measure on its record in $SIGNOFF_DIR and print its figures for signoff."""
    folder, vdd = signoff_run()
    try:
        figures = measure(folder / f"{bench}.txt", vdd)
    except MeasurementError as error:
        sys.exit(f"{bench}: {error}")
    print_figures(figures)
