"""Comparator noise from its decisions on stairs about the threshold."""
import math
import os
import sys

import numpy as np
from scipy import optimize, special

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 4e-9
READ_AT = 3.9e-9
STAIR_CLOCKS = 24
SETTLE_CLOCKS = 2


def stair_counts(time, wave):
    """Input level and count of ones on each stair, skipping its first clocks."""
    clocks = int(round(time[-1] / PERIOD))
    levels = {}
    for clock in range(clocks):
        if clock % STAIR_CLOCKS < SETTLE_CLOCKS:
            continue
        instant = clock * PERIOD + READ_AT
        if instant > time[-1]:
            break
        level = float(measure.sample_at(time, wave["stair"], [instant])[0])
        one = float(measure.sample_at(time, wave["dec"], [instant])[0]) > wave["supply"] / 2
        key = round(level * 1e7)
        seen = levels.setdefault(key, [level, 0, 0])
        seen[1] += int(one)
        seen[2] += 1
    if len(levels) < 3:
        raise measure.MeasureError(f"only {len(levels)} stairs in the noise record")
    rows = sorted(levels.values())
    return np.array([row[0] for row in rows]), np.array([row[1] for row in rows]), \
        np.array([row[2] for row in rows])


def probit_fit(levels, ones, counts):
    """Threshold and sigma of a normal decision curve, by maximum likelihood."""
    fractions = ones / counts
    if fractions[0] > 0.3 or fractions[-1] < 0.7:
        raise measure.MeasureError(f"the stairs do not bracket the threshold: {list(fractions)}")
    if np.any(np.diff(fractions) < -0.35):
        raise measure.MeasureError(f"the decisions fall as the input rises: {list(fractions)}")
    spacing = float(np.min(np.diff(levels)))

    # Fit in units of the stair spacing, so that one tolerance serves the centre and the width.
    # In volts, a tolerance of 1e-9 on log(sigma) left one record in about 200 unconverged.
    steps = np.asarray(levels) / spacing

    def cost(parameters):
        centre, log_sigma = parameters
        sigma = math.exp(log_sigma)
        probability = special.ndtr((steps - centre) / sigma)
        probability = np.clip(probability, 1e-12, 1 - 1e-12)
        return -np.sum(ones * np.log(probability) + (counts - ones) * np.log(1 - probability))

    start = [float(np.interp(0.5, fractions + np.arange(len(fractions)) * 1e-9, steps)), 0.0]
    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options={"xatol": 1e-7, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise measure.MeasureError(f"the decision curve fit failed: {result.message}")
    return float(result.x[0]) * spacing, math.exp(result.x[1]) * spacing


def sigma_error(levels, counts, centre, sigma):
    """Standard error of the fitted sigma, from the expected information of the probit model."""
    z = (np.asarray(levels) - centre) / sigma
    probability = np.clip(special.ndtr(z), 1e-12, 1 - 1e-12)
    density = np.exp(-z * z / 2) / math.sqrt(2 * math.pi)
    slopes = np.stack([-density / sigma, -density * z / sigma])
    weights = np.asarray(counts) / (probability * (1 - probability))
    information = (slopes * weights) @ slopes.T
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError as error:
        raise measure.MeasureError(f"the decision curve fixes no sigma: {error}") from error
    return math.sqrt(covariance[1, 1])


def read_scale(path):
    """Follower gain and threshold shift per microampere, written by the deck."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"missing bench output {path}")
    values = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            parts = line.split()
            if len(parts) == 2:
                values[parts[0]] = float(parts[1])
    for name in ("follower_gain", "mv_per_ua"):
        if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
            raise measure.MeasureError(f"{path} gives no positive {name}")
    return values["follower_gain"], values["mv_per_ua"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    time, wave = measure.load_wrdata(os.path.join(folder, "comparator_noise.txt"), ["dec", "stair"])
    wave["supply"] = supply
    gain, mv_per_ua = read_scale(os.path.join(folder, "comparator_scale.txt"))
    levels, ones, counts = stair_counts(time, wave)
    for level, one, count in zip(levels, ones, counts):
        print(f"comparator_post: stair {level * 1e6:+.0f} uV, {one} ones of {count}")
    centre, sigma = probit_fit(levels, ones, counts)
    print(f"cmp_noise_uv = {sigma * 1e6:.1f}")
    print(f"cmp_noise_error_uv = {sigma_error(levels, counts, centre, sigma) * 1e6:.1f}")
    print(f"cmp_noise_at_inputs_uv = {sigma * gain * 1e6:.1f}")
    print(f"cmp_noise_ua = {sigma * 1e3 / mv_per_ua:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"comparator_post: error: {error}")
        sys.exit(1)
