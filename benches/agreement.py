"""The model against the full calibration transient on one corner and sample."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import cal_yield  # noqa: E402
from benches import channel_post  # noqa: E402
from benches.lib import compose  # noqa: E402
from measure import waveform as wf  # noqa: E402
from model import channel as model  # noqa: E402
from model import parameters  # noqa: E402

TIMEOUT = 1800


def main():
    folder, vdd = wf.signoff_run()
    try:
        precal, step, trip = cal_yield.short_benches(folder, vdd)
        channel = parameters.channel(precal, step, trip)
        transient = compose.run("benches/calibration.sp", folder / "calibration", TIMEOUT)
        transient.update(channel_post.calibration(folder / "calibration" / "calibration.txt", vdd)[0])
        # finding 7 of the design review: the transient must draw what the short benches drew
        parameters.same_draw({"precal": precal, "step": step, "trip": trip, "channel": transient})
    except (compose.RunError, wf.MeasurementError, parameters.ParameterError) as error:
        sys.exit(f"agreement: {error}")

    # the transistors make no noise in a transient, so neither does the model here
    search = model.calibrate(channel)
    figures = {
        "delta_mv": abs(search.residual_mv - transient["residual_signed_mv"]),
        "model_code": search.code,
        "transistor_code": transient["final_code"],
        "model_residual_mv": search.residual_mv,
        "transistor_residual_mv": transient["residual_signed_mv"],
        "residual_mv": transient["residual_mv"],
        "done_us": transient["done_us"],
        "early_dvth_short_mv": precal["early_dvth_mv"],
        "early_dvth_transient_mv": transient["early_dvth_mv"],
        "late_dvth_short_mv": precal["late_dvth_mv"],
        "late_dvth_transient_mv": transient["late_dvth_mv"],
    }
    wf.print_figures(figures)


if __name__ == "__main__":
    main()
