"""Offset after trim, calibration clocks and idle strobes from the offset bench."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 4e-9
RELEASE = 17e-9
HOLD_CMP_RISE = 96e-9
RAMP_START = 100.5e-9
RAMP_LEVELS = 61
IDLE_CLOCKS = 4
READ_BEFORE_TRACK = 100e-12


def ramp_balance(levels, decisions):
    """Input at which the decision first turns to 1 on a rising ramp."""
    if decisions[0]:
        raise measure.MeasureError("the decision is 1 at the bottom of the ramp")
    for index in range(1, len(levels)):
        if decisions[index]:
            return (levels[index - 1] + levels[index]) / 2
    raise measure.MeasureError("the decision never turns to 1 on the ramp")


def analyse(time, wave, vdd, step, start):
    """Return cal_clocks, idle_strobes and the trimmed offset in volts."""
    done_at = measure.first_rise(time, wave["done"], vdd / 2, after=RELEASE)
    if done_at is None:
        raise measure.MeasureError("done never rose")
    cal_clocks = math.ceil((done_at - RELEASE) / PERIOD)
    if HOLD_CMP_RISE - done_at < IDLE_CLOCKS * PERIOD:
        raise measure.MeasureError("fewer than four idle clocks between done and hold_cmp")
    idle = measure.count_pulses(time, wave["strobe"], vdd / 2, done_at, HOLD_CMP_RISE)

    # read each ramp level's decision just before the next track
    instants = [RAMP_START - 0.5e-9 + (index + 1) * PERIOD - READ_BEFORE_TRACK
                for index in range(RAMP_LEVELS)]
    decisions = measure.sample_at(time, wave["dec"], instants) > vdd / 2
    levels = [start + index * step for index in range(RAMP_LEVELS)]
    offset = -ramp_balance(levels, decisions)
    return cal_clocks, idle, offset


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = measure.load_wrdata(os.path.join(folder, "offset.txt"),
                                     ["dec", "done", "strobe", "differential"])
    cal_clocks, idle, offset = analyse(time, wave, vdd, 0.2e-3, -6e-3)
    print(f"cal_clocks = {cal_clocks}")
    print(f"idle_strobes = {idle}")
    print(f"offset_after_mv = {abs(offset) * 1e3:.3f}")
    print(f"offset_after_signed_mv = {offset * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"offset_post: error: {error}")
        sys.exit(1)
