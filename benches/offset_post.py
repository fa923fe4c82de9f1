"""Offset before and after trim, at the decision and at the outputs, calibration clocks and idle strobes."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 4e-9
# sampling edge, the middle of the clock's 40 ps fall
FALLING_EDGE = PERIOD / 2 + 20e-12
RELEASE = 125e-9
HOLD_CMP_RISE = 296e-9
BEFORE_FIRST_CLOCK = 4
BEFORE_LEVELS = 25
AFTER_FIRST_CLOCK = 75
# fine ramp from -4 mV by 0.2 mV a clock
AFTER_LOW = -4e-3
AFTER_STEP = 0.2e-3
AFTER_LEVELS = 41
IDLE_CLOCKS = 4
READ_BEFORE_TRACK = 100e-12
# idle clocks whose held outputs give the output offset, after the centring cell has settled
OUTPUT_CLOCKS = (70, 71, 72)


def ramp_balance(levels, decisions):
    """Input at which the decision first turns to 1 on a rising ramp."""
    if decisions[0]:
        raise measure.MeasureError("the decision is 1 at the bottom of the ramp")
    for index in range(1, len(levels)):
        if decisions[index]:
            return (levels[index - 1] + levels[index]) / 2
    raise measure.MeasureError("the decision never turns to 1 on the ramp")


def read_instants(clocks):
    """Instant just before the next track, for each clock."""
    return [(clock + 1) * PERIOD - READ_BEFORE_TRACK for clock in clocks]


def ramp_decisions(time, wave, vdd, first_clock, count):
    """Decision latched in each clock of a ramp, read just before the next track."""
    instants = read_instants(range(first_clock, first_clock + count))
    return measure.sample_at(time, wave["dec"], instants) > vdd / 2


def held_outputs(time, wave, clocks):
    """Differential output held in each clock, read just before the next track."""
    return measure.sample_at(time, wave["outp"] - wave["outn"], read_instants(clocks))


def output_offset(idle_outputs, ramp_levels, ramp_outputs):
    """Mean idle output referred to the input through the gain fitted on the ramp."""
    levels = np.asarray(ramp_levels, dtype=float)
    outputs = np.asarray(ramp_outputs, dtype=float)
    if len(levels) < 3 or np.ptp(levels) <= 0:
        raise measure.MeasureError("the ramp has too few levels for a gain")
    gain, _ = np.polyfit(levels, outputs, 1)
    if not 0.5 < gain < 1.2:
        raise measure.MeasureError(f"the outputs follow the ramp with a gain of {gain:.3f}")
    return float(np.mean(idle_outputs)) / gain, float(gain)


def decision_arrivals(time, dec, vdd, start, stop):
    """Latest and earliest time from the sampling edge to dec crossing vdd/2, over the
    decisions that change dec within [start, stop]."""
    arrivals = [instant - (np.floor((instant - FALLING_EDGE) / PERIOD) * PERIOD + FALLING_EDGE)
                for instant in measure.crossings(time, dec, vdd / 2, start, stop)]
    if not arrivals:
        raise measure.MeasureError("dec never changed during the search")
    return max(arrivals), min(arrivals)


def ramp_offsets(time, wave, vdd, first_clock, idle_clocks, low=AFTER_LOW, count=AFTER_LEVELS,
                 step=AFTER_STEP):
    """Decision offset on the ramp from first_clock, and the outputs held in the idle clocks
    referred to the input through the gain fitted on the same ramp, in volts, with that
    gain."""
    levels = [low + step * index for index in range(count)]
    clocks = range(first_clock, first_clock + count)
    if np.max(np.abs(measure.sample_at(time, wave["ramp"], read_instants(clocks)) - levels)) > 1e-6:
        raise measure.MeasureError("the ramp in the record is not the one expected")
    decision = -ramp_balance(levels, ramp_decisions(time, wave, vdd, first_clock, count))
    output, gain = output_offset(held_outputs(time, wave, idle_clocks), levels,
                                 held_outputs(time, wave, clocks))
    return decision, output, gain


def analyse(time, wave, vdd):
    """Return offset before trim, cal_clocks, idle_strobes, offset after trim at the decision
    and at the outputs, in volts, and the follower gain."""
    before_levels = [-24e-3 + 2e-3 * index for index in range(BEFORE_LEVELS)]
    before = -ramp_balance(before_levels, ramp_decisions(time, wave, vdd, BEFORE_FIRST_CLOCK, BEFORE_LEVELS))

    done_at = measure.first_rise(time, wave["done"], vdd / 2, after=RELEASE)
    if done_at is None:
        raise measure.MeasureError("done never rose")
    cal_clocks = math.ceil((done_at - RELEASE) / PERIOD)
    if HOLD_CMP_RISE - done_at < IDLE_CLOCKS * PERIOD:
        raise measure.MeasureError("fewer than four idle clocks between done and hold_cmp")
    idle = measure.count_pulses(time, wave["strobe"], vdd / 2, done_at, HOLD_CMP_RISE)
    latest, earliest = decision_arrivals(time, wave["dec"], vdd, RELEASE, done_at)

    # decision on the fine ramp, and held outputs in the idle clocks against it
    if OUTPUT_CLOCKS[0] * PERIOD < done_at or (OUTPUT_CLOCKS[-1] + 1) * PERIOD > HOLD_CMP_RISE:
        raise measure.MeasureError("the output offset's clocks are not idle")
    after, output, gain = ramp_offsets(time, wave, vdd, AFTER_FIRST_CLOCK, OUTPUT_CLOCKS)
    return before, cal_clocks, idle, after, output, gain, latest, earliest


def pbias_kick(time, pbias, done_at):
    """Largest move of pbias from its level at the last idle read, from the clock before done
    to that read, and its spread over the idle reads, in volts."""
    reads = measure.sample_at(time, pbias, read_instants(OUTPUT_CLOCKS))
    window = (time >= done_at - PERIOD) & (time <= read_instants(OUTPUT_CLOCKS)[-1])
    if not window.any():
        raise measure.MeasureError("no points between done and the idle reads")
    return float(np.max(np.abs(pbias[window] - reads[-1]))), float(np.ptp(reads))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = measure.load_wrdata(os.path.join(folder, "offset.txt"),
                                     ["dec", "done", "strobe", "ramp", "outp", "outn", "pbias"])
    before, cal_clocks, idle, offset, output, gain, latest, earliest = analyse(time, wave, vdd)
    done_at = measure.first_rise(time, wave["done"], vdd / 2, after=RELEASE)
    kick, spread = pbias_kick(time, wave["pbias"], done_at)
    print(f"offset_before_mv = {before * 1e3:.2f}")
    print(f"cal_clocks = {cal_clocks}")
    print(f"idle_strobes = {idle}")
    print(f"offset_after_mv = {abs(offset) * 1e3:.3f}")
    print(f"offset_after_signed_mv = {offset * 1e3:.3f}")
    print(f"output_offset_mv = {abs(output) * 1e3:.3f}")
    print(f"output_offset_signed_mv = {output * 1e3:.3f}")
    print(f"follower_gain = {gain:.4f}")
    print(f"dec_arrival_ns = {latest * 1e9:.4f}")
    print(f"dec_earliest_ns = {earliest * 1e9:.4f}")
    print(f"pbias_kick_mv = {kick * 1e3:.3f}")
    print(f"pbias_read_spread_uv = {spread * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"offset_post: error: {error}")
        sys.exit(1)
