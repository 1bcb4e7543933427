"""Figures of the comparator trip bench: trip point, decision time, current after the search."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import comparator  # noqa: E402
from measure import waveform as wf  # noqa: E402

# These follow benches/trip.sp.
SEARCH_STROBES = 8
FLIP_STROBES = 2
DECISION_WAIT = 0.3e-6
DECISION_LIMIT = 0.45e-6
MINIMUM_OVERDRIVE = 1e-3
COMMON_MODE_SPAN = 0.2
IDLE_BEFORE = (0.1e-6, 0.45e-6)
IDLE_AFTER_DELAY = 0.1e-6
NAMES = ["v(outp)", "v(outn)", "v(clk)", "v(cal_en)", "v(cmp)", "i(vdd)"]


def measure(path, vdd):
    data = wf.read_wrdata(path, NAMES)
    time = data["time"]
    half = vdd / 2
    instants, levels = comparator.strobe_levels(data, vdd, SEARCH_STROBES + FLIP_STROBES, COMMON_MODE_SPAN)
    decided = [level > half for level in comparator.levels_at(time, data["v(cmp)"], [t + DECISION_WAIT for t in instants])]

    trip, below, above = comparator.trip_point(levels[:SEARCH_STROBES], decided[:SEARCH_STROBES])

    # each of the last strobes must flip cmp, with at least 1 mV of overdrive
    delays, overdrives = [], []
    for index in range(SEARCH_STROBES, SEARCH_STROBES + FLIP_STROBES):
        overdrive = levels[index] - trip
        if decided[index] == decided[index - 1]:
            raise wf.MeasurementError(f"strobe {index + 1} did not flip cmp")
        if decided[index] != (overdrive > 0) or abs(overdrive) < MINIMUM_OVERDRIVE:
            raise wf.MeasurementError(f"strobe {index + 1} decided {int(decided[index])} at {overdrive * 1e3:.3f} mV from the trip point")
        delays.append(comparator.decision_delay(time, data["v(cmp)"], instants[index], half, decided[index], DECISION_LIMIT))
        overdrives.append(abs(overdrive))

    # supply current once cal_en has fallen, against the same before the search
    cal_en_rise = wf.crossing(time, data["v(cal_en)"], half, rising=True)
    cal_en_fall = wf.crossing(time, data["v(cal_en)"], half, rising=False, after=cal_en_rise)
    if cal_en_rise < IDLE_BEFORE[1]:
        raise wf.MeasurementError(f"cal_en rose at {cal_en_rise * 1e6:.3f} us, inside the idle window")
    before = -wf.mean(time, data["i(vdd)"], *IDLE_BEFORE)
    after = -wf.mean(time, data["i(vdd)"], cal_en_fall + IDLE_AFTER_DELAY, time[-1])
    searching = -wf.mean(time, data["i(vdd)"], cal_en_rise, cal_en_fall)

    return {
        "trip_mv": trip * 1e3,
        "trip_width_mv": (above - below) * 1e3,
        "cmp_delay_ns": max(delays) * 1e9,
        "cmp_overdrive_mv": min(overdrives) * 1e3,
        "cmp_active_ua": (searching - after) * 1e6,
        "cmp_after_done_ua": abs(after - before) * 1e6,
    }


if __name__ == "__main__":
    wf.post("trip", measure)
