import math

import numpy as np
import pytest

from benches import channel_post
from measure import waveform as wf

RF_DIFFERENTIAL = 10e3


def channel_record(offset_current, tone_current=0.0, frequency=100e3, stop=40e-6, steps=4001):
    time = np.linspace(0, stop, steps)
    current = offset_current + tone_current * np.sin(2 * math.pi * frequency * time)
    return time, RF_DIFFERENTIAL * current


def test_offset_from_five_microamps_is_fifty_millivolts():
    time, vout = channel_record(5e-6)
    assert wf.mean(time, vout, 10e-6, 30e-6) == pytest.approx(50e-3, rel=1e-9)


def test_offset_keeps_its_sign():
    time, vout = channel_record(-5e-6)
    assert wf.mean(time, vout, 10e-6, 30e-6) == pytest.approx(-50e-3, rel=1e-9)


def test_mean_of_an_uneven_step_record():
    time = np.array([0.0, 1.0, 1.0001, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert wf.mean(time, value, 0.0, 4.0) == pytest.approx(0.75, abs=1e-4)


def test_tone_gives_eighty_dbohm():
    time, vout = channel_record(5e-6, tone_current=2e-6)
    amplitude, _ = wf.tone(time, vout, 100e3, 10e-6, 2)
    assert amplitude == pytest.approx(20e-3, rel=1e-4)
    assert wf.transimpedance_db(amplitude, 2e-6) == pytest.approx(80.0, abs=1e-3)


def test_tone_ignores_other_frequencies():
    time = np.linspace(0, 40e-6, 8001)
    value = 0.1 * np.sin(2 * math.pi * 100e3 * time) + 0.05 * np.sin(2 * math.pi * 300e3 * time)
    amplitude, _ = wf.tone(time, value, 100e3, 0, 4)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_tone_needs_whole_periods():
    time, vout = channel_record(0, tone_current=1e-6)
    with pytest.raises(wf.MeasurementError):
        wf.tone(time, vout, 100e3, 0, 1.5)


def test_harmonic_of_a_known_distortion():
    time = np.linspace(0, 20e-6, 20001)
    phase = 2 * math.pi * 100e3 * time
    value = 0.4 * np.sin(phase) + 0.004 * np.sin(3 * phase)
    assert wf.harmonic_dbc(time, value, 100e3, 0, 2, 3) == pytest.approx(-40.0, abs=0.01)


def test_crossing_tells_rising_from_falling():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 3, 0.0, np.where(time < 7, 1.0, 0.0))
    assert wf.crossing(time, value, 0.5, rising=True) == pytest.approx(3.0, abs=0.011)
    assert wf.crossing(time, value, 0.5, rising=False) == pytest.approx(7.0, abs=0.011)


def test_crossings_lists_every_edge_of_one_direction():
    time = np.linspace(0, 9, 901)
    value = np.where(((time + 1e-9) % 4) < 2, 0.0, 1.0)
    assert wf.crossings(time, value, 0.5, rising=True) == pytest.approx([2.0, 6.0], abs=0.011)
    assert wf.crossings(time, value, 0.5, rising=False) == pytest.approx([4.0, 8.0], abs=0.011)
    assert wf.crossings(time, value, 0.5, rising=True, after=3.0) == pytest.approx([6.0], abs=0.011)


def test_crossing_missing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(wf.MeasurementError):
        wf.crossing(time, np.zeros(11), 0.5)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    value = 0.6 * (1 - np.exp(-time / 1e-6))
    settle = wf.settling_time(time, value, 0.6, 0.01, 0.0)
    assert settle == pytest.approx(1e-6 * math.log(60), rel=1e-3)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(wf.MeasurementError):
        wf.settling_time(time, time, 0.0, 0.01, 0.0)


def test_decode_is_msb_first():
    assert wf.decode([1.2, 0, 1.2, 0, 1.2, 1.2], 0.6) == 0b101011
    assert wf.decode([0, 0, 0, 0, 0, 1.2], 0.6) == 1


@pytest.mark.parametrize("values", [[-12.0, 3.0], [3.0, -12.0]])
def test_worst_in_both_orders(values):
    assert wf.worst(values) == -12.0


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_by_value_in_both_orders(values):
    assert wf.worst(values, key=lambda value: value) == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(wf.MeasurementError):
        wf.worst([])
    with pytest.raises(wf.MeasurementError):
        wf.worst([1.0, float("nan")])


def test_transimpedance_needs_positive_amplitudes():
    with pytest.raises(wf.MeasurementError):
        wf.transimpedance_db(0.01, 0.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(out)\n0 0.5\n1e-9 0.6\n")
    data = wf.read_wrdata(path, ["v(out)"])
    assert data["v(out)"][1] == pytest.approx(0.6)
    assert data["time"][1] == pytest.approx(1e-9)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(wf.MeasurementError):
        wf.read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_read_wrdata_garbled_line_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(out)\n0 0.5\n1e-9 oops\n")
    with pytest.raises(wf.MeasurementError):
        wf.read_wrdata(path, ["v(out)"])


def test_read_wrdata_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(out)\n0 0.5\n1e-9 0.6\n")
    with pytest.raises(wf.MeasurementError):
        wf.read_wrdata(path, ["v(done)"])


def test_read_wrdata_short_row_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(out) v(done)\n0 0.5 0\n1e-9 0.6\n")
    with pytest.raises(wf.MeasurementError):
        wf.read_wrdata(path, ["v(out)"])


@pytest.mark.parametrize(
    "offset, code",
    [(5e-6, 22), (-5e-6, 42), (2.5e-6, 27), (0.0, 32), (4.7e-6, 22), (5.3e-6, 21), (15.75e-6, 0), (-15.75e-6, 63)],
)
def test_expected_code_of_the_centred_search(offset, code):
    assert channel_post.expected_code(offset, 1e-6) == code


def test_expected_code_stays_in_range():
    assert channel_post.expected_code(40e-6, 1e-6) == 0
    assert channel_post.expected_code(-40e-6, 1e-6) == 63


def test_expected_code_needs_a_step():
    with pytest.raises(wf.MeasurementError):
        channel_post.expected_code(5e-6, 0.0)
    with pytest.raises(wf.MeasurementError):
        channel_post.expected_code(float("nan"), 1e-6)


def enable_record(path, spans, done_at, residual=5e-3, vdd=1.2):
    """A channel record with en high over each (rise, fall) span, done at done_at, code 22 after."""
    time = np.linspace(0, 16e-6, 16001)
    enable = np.zeros_like(time)
    for rise, fall in spans:
        enable[(time >= rise) & (time < fall)] = vdd
    flat = np.ones_like(time)
    columns = {"time": time, "v(outp)": (vdd + residual) / 2 * flat, "v(outn)": (vdd - residual) / 2 * flat,
               "v(en)": enable, "v(done)": np.where(time >= done_at, vdd, 0.0), "i(vdd)": -0.8e-3 * flat}
    for bit, name in enumerate(channel_post.CODES):
        columns[name] = vdd * ((22 >> (5 - bit)) & 1) * flat
    return wf.write_wrdata(path, columns)


def test_glitch_record_counts_from_the_last_rise(tmp_path):
    path = enable_record(tmp_path / "glitch.txt", [(1e-6, 3.6e-6), (3.9e-6, 1)], 12.5e-6)
    figures = channel_post.measure_glitch(path, 1.2)
    assert figures["done_us"] == pytest.approx(8.6, abs=0.01)
    assert figures["residual_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["final_code"] == 22


def test_glitch_record_without_the_pulse_fails(tmp_path):
    path = enable_record(tmp_path / "glitch.txt", [(1e-6, 1)], 9.5e-6)
    with pytest.raises(wf.MeasurementError):
        channel_post.measure_glitch(path, 1.2)


def test_calibration_with_a_second_enable_fails(tmp_path):
    path = enable_record(tmp_path / "channel.txt", [(1e-6, 3.6e-6), (3.9e-6, 1)], 12.5e-6)
    with pytest.raises(wf.MeasurementError):
        channel_post.calibration(path, 1.2)
    path = enable_record(tmp_path / "single.txt", [(1e-6, 1)], 9.5e-6)
    assert channel_post.calibration(path, 1.2)[0]["done_us"] == pytest.approx(8.5, abs=0.01)
