"""Trim law of ideal series and shunt banks"""

import argparse
import math

import numpy as np

CODES = 16
MID = 8
LOW_PCT = -20.0
HIGH_PCT = 20.0

# -20 % in the 8 steps below the mid code, each the same ratio
GEOMETRIC_PCT = 100 * ((1 + LOW_PCT / 100) ** (-1 / MID) - 1)


def say(message):
    print(f"ideal_banks: {message}", flush=True)


def f0_ratio(series_step, shunt_step, series_fixed, shunt_fixed):
    """f0 over its mid-code value at every code.

    The series bank falls linearly in resistance and the shunt bank rises
    linearly in conductance, each normalized to 1 at the mid code. The
    untrimmed Rn and Ro sit in series with each bank as a fraction of it,
    and f0 goes as the inverse square root of the two resistances' product.
    """
    offset = np.arange(CODES) - MID
    series = 1 - series_step * offset
    shunt = 1 / (1 + shunt_step * offset)
    product = (series + series_fixed) * (shunt + shunt_fixed)
    return np.sqrt(product[MID] / product)


def steps_pct(ratio):
    return 100 * (ratio[1:] / ratio[:-1] - 1)


def series_for_low(shunt_step, series_fixed, shunt_fixed, low_pct=LOW_PCT):
    """Series step that puts code 0 exactly at the low end, by bisection."""
    low, high = 0.0, 1 / (CODES - 1 - MID) - 1e-6
    for _ in range(60):
        middle = (low + high) / 2
        ratio = f0_ratio(middle, shunt_step, series_fixed, shunt_fixed)
        if 100 * (ratio[0] - 1) > low_pct:
            low = middle
        else:
            high = middle
    return high


def best_law(series_fixed, shunt_fixed, low_pct=LOW_PCT, high_pct=HIGH_PCT):
    """The shunt step, and the series step for the low end, with the smallest largest step."""
    best = None
    for shunt_step in np.linspace(0.0, 1 / MID - 1e-3, 2000):
        series_step = series_for_low(shunt_step, series_fixed, shunt_fixed, low_pct)
        ratio = f0_ratio(series_step, shunt_step, series_fixed, shunt_fixed)
        if np.any(ratio <= 0) or 100 * (ratio[-1] - 1) < high_pct:
            continue
        largest = float(np.max(steps_pct(ratio)))
        if best is None or largest < best[0]:
            best = (largest, series_step, shunt_step, ratio)
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fixed", type=float, nargs="*", default=[0.30, 0.35, 0.40],
                        help="untrimmed Rn and Ro as fractions of their banks at the mid code")
    args = parser.parse_args()
    say(f"geometric step for {LOW_PCT:+.0f} % in {MID} steps: {GEOMETRIC_PCT:.3f} %")
    for series_fixed in args.fixed:
        for shunt_fixed in args.fixed:
            largest, series_step, shunt_step, ratio = best_law(series_fixed, shunt_fixed)
            say(f"fixed parts {series_fixed:.2f} / {shunt_fixed:.2f}: series step {series_step:.4f}, "
                f"shunt step {shunt_step:.4f}, range {100 * (ratio[0] - 1):+.2f} / {100 * (ratio[-1] - 1):+.2f} %, "
                f"largest step {largest:.3f} % ({largest / GEOMETRIC_PCT:.3f} of geometric)")

    # each law alone, for comparison
    for name, shunt_only in (("series bank alone", False), ("shunt bank alone", True)):
        fixed = args.fixed[len(args.fixed) // 2]
        if shunt_only:
            shunt = next(step for step in np.linspace(0, 0.125, 20000)
                         if f0_ratio(0.0, step, fixed, fixed)[0] - 1 <= LOW_PCT / 100)
            ratio = f0_ratio(0.0, shunt, fixed, fixed)
        else:
            ratio = f0_ratio(series_for_low(0.0, fixed, fixed), 0.0, fixed, fixed)
        steps = steps_pct(ratio)
        say(f"{name} at {fixed:.2f}: steps {steps[0]:.2f} to {steps[-1]:.2f} %, range "
            f"{100 * (ratio[0] - 1):+.2f} / {100 * (ratio[-1] - 1):+.2f} %, largest "
            f"{steps.max() / GEOMETRIC_PCT:.3f} of geometric")


if __name__ == "__main__":
    main()
