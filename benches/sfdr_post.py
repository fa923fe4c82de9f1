"""SFDR, power and sink headroom from the sfdr bench."""
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stress  # noqa: E402

PERIOD = 4e-9
SINE_CLOCK = 70
FIRST_SAMPLE = 78
SAMPLES = 64
FUNDAMENTAL_BIN = 31
READ_BEFORE_TRACK = 100e-12
CHARGE_FARADS = 1e-9
STRESS_RULE_V = 1.95


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    raw = stress.read_raw(os.path.join(folder, "sfdr.raw"))
    time = raw["time"]
    wave = {name: stress.node(raw, name) for name in ("outp", "outn", "done", "xdut.holdp", "xdut.holdn")}
    wave["charge"] = stress.node(raw, "charge")

    # check calibration finished before the sine
    done_at = measure.first_rise(time, wave["done"], vdd / 2)
    if done_at is None or done_at > SINE_CLOCK * PERIOD:
        raise measure.MeasureError("done was not high when the sine started")

    # read the lane's code at the end of the record, each bit from its buffer
    bits = [stress.node(raw, f"code{bit}")[-1] > vdd / 2 for bit in range(6)]
    print(f"trim_code = {sum(int(bit) << index for index, bit in enumerate(bits))}")

    # read each held sample before the next track
    clocks = range(FIRST_SAMPLE, FIRST_SAMPLE + SAMPLES)
    instants = [(clock + 1) * PERIOD - READ_BEFORE_TRACK for clock in clocks]
    differential = (measure.sample_at(time, wave["outp"], instants)
                    - measure.sample_at(time, wave["outn"], instants))
    print(f"sfdr_db = {measure.sfdr_db(differential, FUNDAMENTAL_BIN):.3f}")

    # the sampled value on its own: the hold nodes at the same instants
    held = (measure.sample_at(time, wave["xdut.holdp"], instants)
            - measure.sample_at(time, wave["xdut.holdn"], instants))
    print(f"hold_sfdr_db = {measure.sfdr_db(held, FUNDAMENTAL_BIN):.3f}")

    # keep the held record for the datasheet's spectrum
    numpy.savetxt(os.path.join(folder, "held_differential.txt"), differential, fmt="%.9e")
    spur_bin, spur_db = measure.largest_spur(differential, FUNDAMENTAL_BIN)
    print(f"largest spur in bin {spur_bin} at {spur_db:.1f} dBc")

    # supply and bias input over the sampled record
    start, stop = FIRST_SAMPLE * PERIOD, (FIRST_SAMPLE + SAMPLES) * PERIOD
    supply = measure.mean_current(time, wave["charge"], CHARGE_FARADS, start, stop)
    print(f"power_mw = {supply * vdd * 1e3:.4f}")

    # sinks sit between each output and ground
    headroom = min(measure.window_min(time, wave[name], start, stop) for name in ("outp", "outn"))
    print(f"sink_headroom_v = {headroom:.4f}")
    print(f"differential_swing_v = {differential.max() - differential.min():.4f}")

    # stress on every MOS from power-up
    lines = stress.logical_lines(os.path.join(folder, "run.sp"))
    subcircuits, top = stress.parse(lines)
    mos = list(stress.devices(subcircuits, top))
    if len(mos) < 20:
        raise measure.MeasureError(f"only {len(mos)} MOS devices found in the netlist")
    worst, where, junction, junction_where, ranking = stress.worst_stress(raw, mos)
    print(f"stress_devices = {len(mos)}")
    print(f"stress_v = {worst:.4f}")
    print(f"stress set by {where}, junction reverse bias by {junction_where}")
    for peak, place in ranking[:6]:
        print(f"  stress {peak:.3f} V at {place}")
    over = [place for peak, place in ranking if peak > STRESS_RULE_V]
    print(f"{len(over)} terminal pairs above {STRESS_RULE_V} V: {', '.join(over) or 'none'}")
    print(f"junction_reverse_v = {junction:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"sfdr_post: error: {error}")
        sys.exit(1)
    finally:
        # drop the raw file, which holds every node of the record
        raw_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sfdr.raw")
        if os.path.exists(raw_path):
            os.remove(raw_path)
