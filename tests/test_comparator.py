import numpy as np
import pytest

from benches import trip_post
from measure import comparator
from measure import waveform as wf

VDD = 1.2
STEP = 0.5e-9
STOP = 11e-6
SEARCH_MV = [-5.0, 15.0, 5.0, -0.5, 2.5, 1.2, 1.9, 2.2]
TRIP_MV = 2.0


def square(time, first_rise, high_time, period, edge=0.2e-9):
    phase = np.mod(time - first_rise, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high_time) / edge, 0, 1)
    return VDD * np.where(time < first_rise, 0.0, rising - falling)


def trip_record(path, rise_delay=2e-9, fall_delay=5e-9, shift_mv=0.0, flip_overdrive_mv=1.5, after_ua=848.03):
    """A record shaped like benches/trip.sp, with a comparator that trips at TRIP_MV + shift_mv."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    clock = square(time, 0.5e-6, 0.5e-6, 1e-6)
    cal_en = np.where((time > 0.5e-6) & (time < 10.5e-6), VDD, 0.0)

    trip_mv = TRIP_MV + shift_mv
    search = [level + shift_mv for level in SEARCH_MV]
    bracket = (max(level for level in search if level <= trip_mv) + min(level for level in search if level > trip_mv)) / 2
    levels = search + [bracket - flip_overdrive_mv, bracket + flip_overdrive_mv]
    difference = np.zeros_like(time)
    decision = np.zeros_like(time)
    for index, level in enumerate(levels):
        strobe = 1e-6 * (index + 1)
        difference[(time > strobe - 0.5e-6) & (time <= strobe + 0.5e-6)] = level * 1e-3
        high = level > trip_mv
        delay = rise_delay if high else fall_delay
        decision[time >= strobe + delay] = VDD * high
    current = np.where(time < 0.5e-6, 848.0, np.where(time < 10.5e-6, 848.5, after_ua)) * -1e-6

    columns = {
        "time": time,
        "v(outp)": VDD / 2 + difference / 2,
        "v(outn)": VDD / 2 - difference / 2,
        "v(clk)": clock,
        "v(cal_en)": cal_en,
        "v(cmp)": decision,
        "i(vdd)": current,
    }
    return wf.write_wrdata(path, columns)


def test_falling_edges_of_a_square_wave():
    time = np.linspace(0, 3e-6, 30001)
    edges = comparator.falling_edges(time, square(time, 0.5e-6, 0.5e-6, 1e-6), VDD / 2)
    assert edges == pytest.approx([1.0e-6, 2.0e-6, 3.0e-6][: len(edges)], abs=1e-9)
    assert len(edges) == 2


def test_strobes_only_while_enabled():
    time = np.linspace(0, 5e-6, 50001)
    enable = np.where((time > 1.5e-6) & (time < 3.5e-6), VDD, 0.0)
    instants = comparator.strobes(time, square(time, 0.5e-6, 0.5e-6, 1e-6), enable, VDD / 2)
    assert instants == pytest.approx([2e-6, 3e-6], abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_trip_point_brackets_in_either_order(reverse):
    levels = [-4.0, 3.0, -1.0, 1.2, 0.4, 0.7]
    decided = [False, True, False, True, False, True]
    if reverse:
        levels, decided = levels[::-1], decided[::-1]
    trip, below, above = comparator.trip_point(levels, decided)
    assert (trip, below, above) == pytest.approx((0.55, 0.4, 0.7))


def test_trip_point_of_a_negative_threshold():
    trip, _, _ = comparator.trip_point([-3.0, -2.0, -2.6, -2.4], [False, True, False, True])
    assert trip == pytest.approx(-2.5)


def test_trip_point_needs_both_decisions():
    with pytest.raises(wf.MeasurementError):
        comparator.trip_point([1.0, 2.0], [True, True])


def test_swapped_decisions_contradict():
    with pytest.raises(wf.MeasurementError):
        comparator.trip_point([-4.0, 3.0, -1.0, 1.2], [True, False, True, False])


def test_trip_point_rejects_a_garbled_level():
    with pytest.raises(wf.MeasurementError):
        comparator.trip_point([1.0, float("nan")], [False, True])
    with pytest.raises(wf.MeasurementError):
        comparator.trip_point([1.0, 2.0], [False])


def test_decision_delay_rising_and_falling():
    time = np.arange(0, 2e-6, 0.1e-9)
    output = np.where(time >= 1.0015e-6, VDD, 0.0)
    assert comparator.decision_delay(time, output, 1e-6, VDD / 2, True, 0.4e-6) == pytest.approx(1.5e-9, abs=0.1e-9)
    with pytest.raises(wf.MeasurementError):
        comparator.decision_delay(time, output, 1e-6, VDD / 2, False, 0.4e-6)


def test_decision_delay_beyond_the_limit_fails():
    time = np.arange(0, 2e-6, 1e-9)
    output = np.where(time >= 1.5e-6, VDD, 0.0)
    with pytest.raises(wf.MeasurementError):
        comparator.decision_delay(time, output, 1e-6, VDD / 2, True, 0.4e-6)


@pytest.mark.parametrize("rise, fall", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_trip_bench_figures(tmp_path, rise, fall):
    figures = trip_post.measure(trip_record(tmp_path / "trip.txt", rise, fall), VDD)
    assert figures["trip_mv"] == pytest.approx(2.05, abs=1e-6)
    assert figures["trip_width_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["cmp_delay_ns"] == pytest.approx(5.0, abs=0.6)
    assert figures["cmp_overdrive_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["cmp_active_ua"] == pytest.approx(0.47, abs=1e-3)
    assert figures["cmp_after_done_ua"] == pytest.approx(0.03, abs=1e-3)


def test_trip_bench_of_a_negative_trip_point(tmp_path):
    figures = trip_post.measure(trip_record(tmp_path / "trip.txt", shift_mv=-3.0), VDD)
    assert figures["trip_mv"] == pytest.approx(-0.95, abs=1e-6)


def test_trip_bench_after_done_is_a_magnitude(tmp_path):
    figures = trip_post.measure(trip_record(tmp_path / "trip.txt", after_ua=847.9), VDD)
    assert figures["cmp_after_done_ua"] == pytest.approx(0.1, abs=1e-3)


def test_trip_bench_small_overdrive_fails(tmp_path):
    with pytest.raises(wf.MeasurementError):
        trip_post.measure(trip_record(tmp_path / "trip.txt", flip_overdrive_mv=0.6), VDD)


def test_trip_bench_missing_record_fails(tmp_path):
    with pytest.raises(wf.MeasurementError):
        trip_post.measure(tmp_path / "trip.txt", VDD)


def test_trip_bench_garbled_record_fails(tmp_path):
    path = trip_record(tmp_path / "trip.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wf.MeasurementError):
        trip_post.measure(path, VDD)


def test_trip_bench_missing_strobe_fails(tmp_path):
    path = trip_record(tmp_path / "trip.txt")
    lines = path.read_text().splitlines()
    kept = [line for index, line in enumerate(lines) if index == 0 or float(line.split()[0]) < 9.6e-6]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(wf.MeasurementError):
        trip_post.measure(path, VDD)
