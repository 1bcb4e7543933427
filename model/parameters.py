"""The model's parameters from the figures of the short benches of one corner and sample."""

import math

from model.channel import BITS, Channel

PRECAL = ["offset_mv", "own_offset_mv", "output_noise_mv"] + [f"step{k}_mv" for k in range(BITS)]
STEP = ["first_level_mv", "search_level_mv", "step_mv", "unsettled0", "unsettled1"]
# the step bench's code step during the search
STEP_FROM, STEP_TO = 32, 16
TRIP = ["trip_mv"]
DEVICES = ["early_dvth_mv", "late_dvth_mv"]


class ParameterError(Exception):
    pass


def need(figures, names, bench):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise ParameterError(f"{bench} gave no {', '.join(missing)}")


def channel(precal, step, trip):
    need(precal, PRECAL, "precal")
    need(step, STEP, "step")
    need(trip, TRIP, "trip")
    model = Channel(
        midscale_mv=precal["offset_mv"],
        own_offset_mv=precal["own_offset_mv"],
        bit_mv=[precal[f"step{k}_mv"] for k in range(BITS)],
        search_level_mv=step["search_level_mv"],
        first_level_mv=step["first_level_mv"],
        unsettled=[step["unsettled0"], step["unsettled1"]],
        trip_mv=trip["trip_mv"],
        noise_mv=precal["output_noise_mv"],
    )
    after_done = model.output_mv(STEP_TO) - model.output_mv(STEP_FROM)
    if after_done == 0 or step["step_mv"] / after_done <= 0:
        raise ParameterError(f"the step bench's step of {step['step_mv']:g} mV does not match precal's {after_done:g} mV")
    model.search_gain = step["step_mv"] / after_done
    return model


def same_draw(runs):
    """Every deck of a sample must give its early and late device the same threshold shift."""
    first_name, first = next(iter(runs.items()))
    need(first, DEVICES, first_name)
    for name, figures in runs.items():
        need(figures, DEVICES, name)
        for device in DEVICES:
            if figures[device] != first[device]:
                raise ParameterError(
                    f"{device} is {figures[device]:g} in {name} but {first[device]:g} in {first_name}: "
                    "the decks drew different mismatch"
                )


def as_dict(model):
    return {
        "midscale_mv": model.midscale_mv,
        "own_offset_mv": model.own_offset_mv,
        "bit_mv": list(model.bit_mv),
        "search_level_mv": model.search_level_mv,
        "first_level_mv": model.first_level_mv,
        "unsettled": list(model.unsettled),
        "trip_mv": model.trip_mv,
        "noise_mv": model.noise_mv,
        "search_gain": model.search_gain,
    }


def from_dict(values):
    return Channel(**values)
