"""Hold-node linearity, switch acquisition and follower settling from the hold linearity bench."""
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stress  # noqa: E402

PERIOD = 4e-9
FIRST_SAMPLE = 20
SAMPLES = 64
FUNDAMENTAL_BIN = 31
READ_BEFORE_TRACK = 100e-12
MOVED_V = 0.01
LARGE_STEP_V = 0.1


def acquisition_ns(time, hold, clocks):
    """Mean time from the start of track until the hold node has moved 10 mV toward its new value, over the large steps."""
    delays = []
    for clock in clocks:
        start, stop = clock * PERIOD, (clock + 0.5) * PERIOD
        window = (time >= start) & (time <= stop)
        if window.sum() < 10:
            raise measure.MeasureError(f"no points in the track phase of clock {clock}")
        level, trace = hold[window][0], hold[window]
        step = trace[-1] - level
        if abs(step) < LARGE_STEP_V:
            continue
        moved = numpy.nonzero((trace - level) * numpy.sign(step) > MOVED_V)[0]
        delays.append(time[window][moved[0]] - start)
    if len(delays) < len(clocks) // 4:
        raise measure.MeasureError(f"only {len(delays)} track phases with a step above {LARGE_STEP_V} V")
    return 1e9 * numpy.mean(delays)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = stress.read_raw(os.path.join(folder, "hold_linearity.raw"))
    time = raw["time"]
    wave = {name: stress.node(raw, name) for name in ("holdp", "holdn", "gatep", "gaten", "outp", "outn")}
    clocks = range(FIRST_SAMPLE, FIRST_SAMPLE + SAMPLES)

    # read each held sample before the next track
    instants = [(clock + 1) * PERIOD - READ_BEFORE_TRACK for clock in clocks]
    held = measure.sample_at(time, wave["holdp"], instants) - measure.sample_at(time, wave["holdn"], instants)
    out = measure.sample_at(time, wave["outp"], instants) - measure.sample_at(time, wave["outn"], instants)
    print(f"hold_sfdr_db = {measure.sfdr_db(held, FUNDAMENTAL_BIN):.3f}")
    print(f"sfdr_db = {measure.sfdr_db(out, FUNDAMENTAL_BIN):.3f}")

    # time the switch takes to start moving the hold node
    print(f"acquisition_ns = {acquisition_ns(time, wave['holdp'], clocks):.4f}")

    # follower gate-source voltage left to settle when the switch opens
    # Whatever moves after the falling clock edge is copied into the floating hold node through Cgs.
    edges = [(clock + 0.5) * PERIOD for clock in clocks]
    unsettled = []
    for side in ("p", "n"):
        gate_source = wave["gate" + side] - wave["out" + side]
        unsettled.append(measure.sample_at(time, gate_source, edges) - measure.sample_at(time, gate_source, instants))
    unsettled = numpy.concatenate(unsettled)
    print(f"follower_unsettled_mv = {1e3 * numpy.sqrt(numpy.mean(unsettled ** 2)):.4f}")

    # sinks sit between each output and ground
    start, stop = FIRST_SAMPLE * PERIOD, (FIRST_SAMPLE + SAMPLES) * PERIOD
    headroom = min(measure.window_min(time, wave[name], start, stop) for name in ("outp", "outn"))
    print(f"sink_headroom_v = {headroom:.4f}")
    numpy.savetxt(os.path.join(folder, "held.txt"), numpy.column_stack([held, out]), fmt="%.9e")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError, IndexError) as error:
        print(f"hold_linearity_post: error: {error}")
        sys.exit(1)
