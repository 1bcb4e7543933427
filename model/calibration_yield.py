"""Calibration yield over many channels drawn like the measured mismatch samples.

Reads parameters.json of every sample of a cal_yield run at one corner, fits a normal
distribution to the samples' parameters (means and the full covariance, so that figures that
move together stay together), draws channels from it and runs the search on each with its
output noise.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import channel as model
from model import parameters

LIMITS_MV = (15.0, 10.0)
Z_95 = 1.959963984540054


def vector(values):
    return np.array(
        [values["midscale_mv"], values["own_offset_mv"], *values["bit_mv"], values["search_level_mv"],
         values["first_level_mv"], *values["unsettled"], values["trip_mv"], values["noise_mv"], values["search_gain"]]
    )


def channel_of(row, unsettled_count):
    bits = list(row[2 : 2 + model.BITS])
    rest = row[2 + model.BITS :]
    return model.Channel(
        midscale_mv=row[0],
        own_offset_mv=row[1],
        bit_mv=bits,
        search_level_mv=rest[0],
        first_level_mv=rest[1],
        unsettled=list(rest[2 : 2 + unsettled_count]),
        trip_mv=rest[2 + unsettled_count],
        noise_mv=max(rest[3 + unsettled_count], 0.0),
        search_gain=rest[4 + unsettled_count],
    )


def load(folder, corner):
    files = sorted(Path(folder).glob(f"{corner}_sample_*/parameters.json"))
    if not files:
        raise SystemExit(f"no {corner}_sample_*/parameters.json under {folder}: run the cal_yield bench with samples first")
    return [json.loads(path.read_text()) for path in files]


def wilson(passed, total):
    """95% Wilson score interval of a share."""
    share = passed / total
    centre = (share + Z_95**2 / (2 * total)) / (1 + Z_95**2 / total)
    half = Z_95 * math.sqrt(share * (1 - share) / total + Z_95**2 / (4 * total**2)) / (1 + Z_95**2 / total)
    return max(0.0, centre - half), min(1.0, centre + half)


def estimate(samples, count, seed):
    """Residuals of count channels drawn from the distribution of the measured samples."""
    unsettled_count = len(samples[0]["unsettled"])
    data = np.array([vector(values) for values in samples])
    rng = np.random.default_rng(seed)
    drawn = rng.multivariate_normal(data.mean(axis=0), np.cov(data, rowvar=False), size=count, method="eigh")
    channels = [channel_of(row, unsettled_count) for row in drawn]
    return model.residuals(channels, seed=seed + 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the cal_yield bench's run folder, holding CORNER_sample_N/")
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ss_hot"])
    parser.add_argument("--count", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--out", help="folder for each corner's residuals")
    args = parser.parse_args()

    for corner in args.corners:
        samples = load(args.folder, corner)
        measured = model.residuals([parameters.from_dict(values) for values in samples], seed=args.seed)
        residuals = estimate(samples, args.count, args.seed)
        print(f"{corner}: {len(samples)} measured samples, {args.count} drawn, seed {args.seed}")
        print(f"  worst modelled residual: measured samples {np.max(np.abs(measured)):.2f} mV, drawn {np.max(np.abs(residuals)):.2f} mV")
        for limit in LIMITS_MV:
            passed = int(np.sum(np.abs(residuals) <= limit))
            low, high = wilson(passed, args.count)
            measured_passed = int(np.sum(np.abs(measured) <= limit))
            print(
                f"  yield at {limit:g} mV: {100 * passed / args.count:.2f}% (95% interval {100 * low:.2f} to {100 * high:.2f}%),"
                f" measured samples {measured_passed} of {len(samples)}"
            )
        if args.out:
            Path(args.out).mkdir(parents=True, exist_ok=True)
            np.save(Path(args.out) / f"{corner}_residuals.npy", residuals)
    return 0


if __name__ == "__main__":
    sys.exit(main())
