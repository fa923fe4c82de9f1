"""Offset before and after trim, calibration clocks and idle strobes from the offset bench."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 4e-9
RELEASE = 125e-9
HOLD_CMP_RISE = 192e-9
BEFORE_FIRST_CLOCK = 4
BEFORE_LEVELS = 25
AFTER_FIRST_CLOCK = 49
AFTER_LEVELS = 61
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


def ramp_decisions(time, wave, vdd, first_clock, count):
    """Decision latched in each clock of a ramp, read just before the next track."""
    instants = [(first_clock + index + 1) * PERIOD - READ_BEFORE_TRACK for index in range(count)]
    return measure.sample_at(time, wave["dec"], instants) > vdd / 2


def analyse(time, wave, vdd):
    """Return offset before trim, cal_clocks, idle_strobes and offset after trim, in volts."""
    before_levels = [-24e-3 + 2e-3 * index for index in range(BEFORE_LEVELS)]
    before = -ramp_balance(before_levels, ramp_decisions(time, wave, vdd, BEFORE_FIRST_CLOCK, BEFORE_LEVELS))

    done_at = measure.first_rise(time, wave["done"], vdd / 2, after=RELEASE)
    if done_at is None:
        raise measure.MeasureError("done never rose")
    cal_clocks = math.ceil((done_at - RELEASE) / PERIOD)
    if HOLD_CMP_RISE - done_at < IDLE_CLOCKS * PERIOD:
        raise measure.MeasureError("fewer than four idle clocks between done and hold_cmp")
    idle = measure.count_pulses(time, wave["strobe"], vdd / 2, done_at, HOLD_CMP_RISE)

    after_levels = [-6e-3 + 0.2e-3 * index for index in range(AFTER_LEVELS)]
    after = -ramp_balance(after_levels, ramp_decisions(time, wave, vdd, AFTER_FIRST_CLOCK, AFTER_LEVELS))
    return before, cal_clocks, idle, after


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = measure.load_wrdata(os.path.join(folder, "offset.txt"),
                                     ["dec", "done", "strobe", "differential"])
    before, cal_clocks, idle, offset = analyse(time, wave, vdd)
    print(f"offset_before_mv = {before * 1e3:.2f}")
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
