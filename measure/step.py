"""Output levels at the strobes of the step bench (benches/step.sp)."""

from measure import comparator
from measure import waveform as wf

NAMES = ["v(outp)", "v(outn)", "v(clk)", "v(cal_en)"]
STROBES = 5
STEP_AFTER = 2
COMMON_MODE_SPAN = 0.2


def measure(path, vdd):
    """Levels in mV at the five strobes: two at code 32 after cal_en rose, three after the step.

    The unsettled share of the step at each later strobe counts from the last one, 2.5 us
    after the step, which stands for the settled level.
    """
    data = wf.read_wrdata(path, NAMES)
    _, levels = comparator.strobe_levels(data, vdd, STROBES, COMMON_MODE_SPAN)
    levels = [level * 1e3 for level in levels]

    before, settled = levels[STEP_AFTER - 1], levels[-1]
    step = settled - before
    if abs(step) < 1.0:
        raise wf.MeasurementError(f"the code step moved the output by only {step:.3f} mV")
    unsettled = [(level - settled) / (before - settled) for level in levels[STEP_AFTER:-1]]
    figures = {
        "first_level_mv": levels[0],
        "search_level_mv": before,
        "step_mv": step,
    }
    for age, share in enumerate(unsettled):
        figures[f"unsettled{age}"] = share
    return figures

