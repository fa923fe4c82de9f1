"""SFDR, power and sink headroom from the sfdr bench."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 4e-9
SINE_CLOCK = 24
FIRST_SAMPLE = 32
SAMPLES = 64
FUNDAMENTAL_BIN = 31
READ_BEFORE_TRACK = 100e-12


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = measure.load_wrdata(os.path.join(folder, "sfdr.txt"),
                                     ["outp", "outn", "done", "supply", "ibias", "strobe"])

    # check calibration finished before the sine
    done_at = measure.first_rise(time, wave["done"], vdd / 2)
    if done_at is None or done_at > SINE_CLOCK * PERIOD:
        raise measure.MeasureError("done was not high when the sine started")

    # read each held sample before the next track
    clocks = range(FIRST_SAMPLE, FIRST_SAMPLE + SAMPLES)
    instants = [(clock + 1) * PERIOD - READ_BEFORE_TRACK for clock in clocks]
    differential = (measure.sample_at(time, wave["outp"], instants)
                    - measure.sample_at(time, wave["outn"], instants))
    print(f"sfdr_db = {measure.sfdr_db(differential, FUNDAMENTAL_BIN):.3f}")

    # supply and bias input over the sampled record
    start, stop = FIRST_SAMPLE * PERIOD, (FIRST_SAMPLE + SAMPLES) * PERIOD
    supply = -measure.window_mean(time, wave["supply"], start, stop)
    print(f"power_mw = {supply * vdd * 1e3:.4f}")

    # sinks sit between each output and ground
    headroom = min(measure.window_min(time, wave[name], start, stop) for name in ("outp", "outn"))
    print(f"sink_headroom_v = {headroom:.4f}")
    print(f"differential_swing_v = {differential.max() - differential.min():.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"sfdr_post: error: {error}")
        sys.exit(1)
