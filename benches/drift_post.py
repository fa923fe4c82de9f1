"""Offsets after calibration at one temperature and a move to the other end of the range."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import offset_post  # noqa: E402

PERIOD = 4e-9
RELEASE = 125e-9
# calibration record: idle clocks after done at the first temperature
CALIBRATED_CLOCKS = (70, 71, 72)
# second record: idle clocks, then hold_cmp high from 56 ns and the ramp from clock 15
IDLE_CLOCKS = (10, 11, 12)
RAMP_FIRST_CLOCK = 15
# a wider, coarser ramp than the offset bench's, for the larger offsets after the move
RAMP_LOW = -16e-3
RAMP_STEP = 0.5e-3
RAMP_LEVELS = 65


def lane_code(calibration, vdd):
    """The lane's code at the end of the calibration record, from its port."""
    time, wave = calibration
    return sum(int(wave[f"code{bit}"][-1] > vdd / 2) << bit for bit in range(6))


def analyse(calibration, second, vdd):
    """Calibration clocks, output offset before the move, and the decision and output
    offsets after it, in volts, with the follower gain after the move."""
    time, wave = calibration
    done_at = measure.first_rise(time, wave["done"], vdd / 2, after=RELEASE)
    if done_at is None:
        raise measure.MeasureError("done never rose in the calibration")
    if CALIBRATED_CLOCKS[0] * PERIOD < done_at:
        raise measure.MeasureError("calibration ended after the clocks read for its output")
    cal_clocks = math.ceil((done_at - RELEASE) / PERIOD)
    calibrated = offset_post.held_outputs(time, wave, CALIBRATED_CLOCKS)

    time, wave = second
    decision, output, gain = offset_post.ramp_offsets(time, wave, vdd, RAMP_FIRST_CLOCK, IDLE_CLOCKS,
                                                        RAMP_LOW, RAMP_LEVELS, RAMP_STEP)
    return cal_clocks, float(np.mean(calibrated)) / gain, decision, output, gain


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    calibration = measure.load_wrdata(os.path.join(folder, "drift_calibration.txt"),
                                      ["done", "outp", "outn"] + [f"code{bit}" for bit in range(5, -1, -1)])
    second = measure.load_wrdata(os.path.join(folder, "drift.txt"),
                                 ["dec", "strobe", "ramp", "outp", "outn"])
    cal_clocks, before, decision, output, gain = analyse(calibration, second, vdd)
    print(f"drift_cal_clocks = {cal_clocks}")
    print(f"drift_trim_code = {lane_code(calibration, vdd)}")
    print(f"drift_output_before_signed_mv = {before * 1e3:.3f}")
    print(f"drift_offset_mv = {abs(decision) * 1e3:.3f}")
    print(f"drift_offset_signed_mv = {decision * 1e3:.3f}")
    print(f"drift_output_offset_mv = {abs(output) * 1e3:.3f}")
    print(f"drift_output_offset_signed_mv = {output * 1e3:.3f}")
    print(f"drift_follower_gain = {gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"drift_post: error: {error}")
        sys.exit(1)
