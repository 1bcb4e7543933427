import math

import numpy as np
import pytest

from measure import step as step_measure
from measure import waveform as wf
from model import channel as model
from model import calibration_yield
from model import parameters

VDD = 1.08
STROBE_DELAY = 1e-9


def test_ideal_channel_with_five_microamps_ends_on_code_22():
    # 5 uA through 10 kOhm is 50 mV, ten steps of 0.5 uA: the output crosses zero at code 22
    channel = model.ideal()
    search = model.calibrate(channel)
    assert channel.output_mv(32) == pytest.approx(50.0)
    assert search.code == 22
    assert search.residual_mv == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("trip_steps, code", [(1, 23), (-1, 21), (2, 24)])
def test_comparator_offset_of_a_step_moves_the_code_by_one(trip_steps, code):
    channel = model.ideal(trip_mv=5.0 * trip_steps)
    search = model.calibrate(channel)
    assert search.code == code
    assert search.residual_mv == pytest.approx(5.0 * trip_steps)


def test_search_decides_half_a_step_low():
    channel = model.ideal()
    assert channel.search_shift_mv() == pytest.approx(2.5)
    # with the source one step further, the output at code 22 is +5 mV and the search keeps 21
    search = model.calibrate(model.ideal(source_ua=5.5))
    assert search.code == 21


def test_output_is_the_sum_of_the_bits():
    channel = model.ideal(zt_kohm=10.0, offset_mv=3.0)
    assert channel.transimpedance_kohm() == pytest.approx(10.0)
    assert channel.bit_current_ua() == pytest.approx([0.5, 1, 2, 4, 8, 16])
    for code in (0, 1, 21, 32, 63):
        assert channel.output_mv(code) == pytest.approx(3.0 + 50.0 + 5.0 * (code - 32))


def test_unsettled_step_lowers_the_next_strobe():
    # code 32 decides high, the code falls to 16 and 10% of that -80 mV step is still missing
    channel = model.ideal(unsettled=[0.1])
    search = model.calibrate(channel)
    assert search.codes[:2] == [32, 16]
    assert search.levels_mv[0] == pytest.approx(47.5)
    assert search.levels_mv[1] == pytest.approx(-32.5 + 8.0)


def test_strobe_levels_match_a_first_order_channel_in_time():
    # an independent path: the output in time after each code step, read at the strobes
    tau = 0.2
    channel = model.ideal(unsettled=[math.exp(-0.5 / tau), math.exp(-1.5 / tau), math.exp(-2.5 / tau)])
    codes = [32, 16, 24, 20, 22, 23]
    for i in range(1, len(codes)):
        strobe = i + 0.5
        level = channel.search_level_mv
        for j in range(1, i + 1):
            change = channel.output_mv(codes[j]) - channel.output_mv(codes[j - 1])
            level += change * (1 - math.exp(-(strobe - j) / tau))
        assert channel.strobe_level_mv(codes[: i + 1]) == pytest.approx(level, abs=1e-3)


def test_noise_is_reproducible_and_absent_without_a_generator():
    channel = model.ideal(trip_mv=2.5)
    channel.noise_mv = 1.0
    first = model.residuals([channel] * 20, seed=3)
    again = model.residuals([channel] * 20, seed=3)
    assert np.array_equal(first, again)
    assert len(set(first.round(6))) > 1
    assert model.calibrate(channel).residual_mv == model.calibrate(channel).residual_mv


def figures():
    precal = {"offset_mv": 50.0, "own_offset_mv": 0.0, "output_noise_mv": 0.1}
    precal.update({f"step{k}_mv": 5.0 * (1 << k) for k in range(6)})
    step = {"first_level_mv": 47.6, "search_level_mv": 47.5, "step_mv": -80.0, "unsettled0": 0.02, "unsettled1": 0.0}
    trip = {"trip_mv": 0.0}
    return precal, step, trip


def test_parameters_from_bench_figures():
    channel = parameters.channel(*figures())
    assert model.calibrate(channel).code == 22
    assert parameters.from_dict(parameters.as_dict(channel)) == channel


def test_search_gain_from_the_step_bench():
    precal, step, trip = figures()
    step["step_mv"] = -80.4
    channel = parameters.channel(precal, step, trip)
    assert channel.search_gain == pytest.approx(1.005)
    step["step_mv"] = 80.0
    with pytest.raises(parameters.ParameterError):
        parameters.channel(precal, step, trip)


def test_search_gain_scales_the_code_steps_but_not_the_settled_output():
    # 1% more DAC current while cal_en is high: the -80 mV step to code 16 is -80.8 mV at its strobe
    channel = model.ideal(unsettled=[0.1])
    channel.search_gain = 1.01
    search = model.calibrate(channel)
    assert search.levels_mv[0] == pytest.approx(47.5)
    assert search.levels_mv[1] == pytest.approx(47.5 + 1.01 * (-80.0 + 8.0))
    assert channel.output_mv(16) == pytest.approx(-30.0)


def test_a_missing_figure_fails():
    precal, step, trip = figures()
    del step["unsettled1"]
    with pytest.raises(parameters.ParameterError):
        parameters.channel(precal, step, trip)
    trip["trip_mv"] = float("nan")
    with pytest.raises(parameters.ParameterError):
        parameters.channel(precal, figures()[1], trip)


def test_decks_with_different_draws_fail():
    same = {"early_dvth_mv": 1.5, "late_dvth_mv": -0.7}
    parameters.same_draw({"precal": dict(same), "channel": dict(same)})
    with pytest.raises(parameters.ParameterError):
        parameters.same_draw({"precal": dict(same), "channel": {"early_dvth_mv": 1.5, "late_dvth_mv": -0.6}})
    with pytest.raises(parameters.ParameterError):
        parameters.same_draw({"precal": dict(same), "channel": {"early_dvth_mv": 1.5}})


def step_record(path, before_mv, after_mv, tau, first_mv=None, strobes_high=True):
    """A record shaped like benches/step.sp: cal_en at 0.5 us, code step at 2.5 us."""
    time = np.arange(0, 5.05e-6, 1e-9)
    phase = np.mod(time - 0.5e-6, 1e-6)
    edge = 2 * STROBE_DELAY
    clock = VDD * np.where(time < 0.5e-6, 0.0, np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5e-6) / edge, 0, 1))
    cal_en = np.where(time > 0.5e-6, VDD, 0.0)
    first = before_mv if first_mv is None else first_mv
    difference = np.where(time < 1.5e-6, first, before_mv)
    after = time >= 2.5e-6
    difference = np.where(after, after_mv + (before_mv - after_mv) * np.exp(-(time - 2.5e-6) / tau), difference)
    columns = {
        "time": time,
        "v(outp)": VDD / 2 + difference * 1e-3 / 2,
        "v(outn)": VDD / 2 - difference * 1e-3 / 2,
        "v(clk)": clock,
        "v(cal_en)": cal_en,
    }
    return wf.write_wrdata(path, columns)


def test_step_measure_of_a_first_order_record(tmp_path):
    tau = 0.15e-6
    path = step_record(tmp_path / "step.txt", before_mv=53.6, after_mv=-32.2, tau=tau, first_mv=53.7)
    result = step_measure.measure(path, VDD)
    assert result["first_level_mv"] == pytest.approx(53.7, abs=1e-6)
    assert result["search_level_mv"] == pytest.approx(53.6, abs=1e-6)
    settled_share = math.exp(-(2.5e-6 + STROBE_DELAY) / tau)
    for age in (0, 1):
        expected = (math.exp(-((age + 0.5) * 1e-6 + STROBE_DELAY) / tau) - settled_share) / (1 - settled_share)
        assert result[f"unsettled{age}"] == pytest.approx(expected, rel=1e-3, abs=1e-9)


def test_step_measure_without_a_step_fails(tmp_path):
    path = step_record(tmp_path / "step.txt", before_mv=10.0, after_mv=10.0, tau=0.1e-6)
    with pytest.raises(wf.MeasurementError):
        step_measure.measure(path, VDD)


def test_wilson_interval_of_known_shares():
    low, high = calibration_yield.wilson(10000, 10000)
    assert high == 1.0
    assert low == pytest.approx(0.99962, abs=1e-5)
    low, high = calibration_yield.wilson(50, 100)
    assert (low, high) == pytest.approx((0.4038, 0.5962), abs=1e-4)


def test_drawn_channels_keep_the_measured_spread():
    base = parameters.as_dict(model.ideal(unsettled=[0.02, 0.0]))
    rng = np.random.default_rng(5)
    samples = []
    for _ in range(40):
        values = dict(base)
        values["trip_mv"] = float(rng.normal(0.0, 3.0))
        samples.append(values)
    rows = np.array([calibration_yield.vector(values) for values in samples])
    channel = calibration_yield.channel_of(rows[0], 2)
    assert calibration_yield.vector(parameters.as_dict(channel)) == pytest.approx(rows[0])
    residuals = calibration_yield.estimate(samples, 2000, seed=1)
    # a 3 mV comparator sigma on 5 mV steps leaves every residual within two steps
    assert np.max(np.abs(residuals)) <= 10.0 + 1e-9
    assert 0.2 < np.mean(np.abs(residuals) > 2.5) < 0.9
