"""Calibration residual of one corner and sample, from the model fed by the short benches."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import trip_post  # noqa: E402
from benches.lib import compose  # noqa: E402
from measure import step as step_measure  # noqa: E402
from measure import waveform as wf  # noqa: E402
from model import channel as model  # noqa: E402
from model import parameters  # noqa: E402

RESIDUAL_LIMIT_MV = 15.0
TIMEOUT = 600


def short_benches(folder, vdd):
    """Run precal, step and trip for this corner and sample; return their figures."""
    precal = compose.run("benches/precal.sp", folder / "precal", TIMEOUT)
    step = compose.run("benches/step.sp", folder / "step", TIMEOUT)
    step.update(step_measure.measure(folder / "step" / "step.txt", vdd))
    trip = compose.run("benches/trip.sp", folder / "trip", TIMEOUT)
    trip.update(trip_post.measure(folder / "trip" / "trip.txt", vdd))
    parameters.same_draw({"precal": precal, "step": step, "trip": trip})
    return precal, step, trip


def seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text else 0


def main():
    folder, vdd = wf.signoff_run()
    try:
        precal, step, trip = short_benches(folder, vdd)
        channel = parameters.channel(precal, step, trip)
    except (compose.RunError, wf.MeasurementError, parameters.ParameterError) as error:
        sys.exit(f"cal_yield: {error}")

    # output noise drawn from the sample's own seed, so a rerun gives the same search
    search = model.calibrate(channel, model.np.random.default_rng([seed(), 1]))
    (folder / "parameters.json").write_text(json.dumps(parameters.as_dict(channel), indent=1) + "\n")

    figures = {
        "pass": int(abs(search.residual_mv) <= RESIDUAL_LIMIT_MV),
        "residual_mv": abs(search.residual_mv),
        "residual_signed_mv": search.residual_mv,
        "model_code": search.code,
        "search_shift_mv": channel.search_shift_mv(),
        "zt_kohm": channel.transimpedance_kohm(),
        "unsettled0": channel.unsettled[0],
        "output_noise_mv": channel.noise_mv,
        "trip_mv": trip["trip_mv"],
        "offset_mv": precal["offset_mv"],
        "offset_mag_mv": precal["offset_mag_mv"],
        "dnl_mid_mag_lsb": precal["dnl_mid_mag_lsb"],
        "lsb_mv": precal["lsb_mv"],
        "early_dvth_mv": precal["early_dvth_mv"],
        "late_dvth_mv": precal["late_dvth_mv"],
    }
    wf.print_figures(figures)


if __name__ == "__main__":
    main()
