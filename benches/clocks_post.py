"""Body phase gap and phase order from the clocks bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402
import stress  # noqa: E402

PERIOD = 4e-9
FIRST_CLOCK = 2          # the bootstraps are charged from then on
CLOCKS = 32
SIDES = {"p": ("inp", "holdp", "xdut.xsamplerp_gate", "@m.xsensep.msky130_fd_pr__nfet_01v8[vth]"),
         "n": ("inn", "holdn", "xdut.xsamplern_gate", "@m.xsensen.msky130_fd_pr__nfet_01v8[vth]")}
PHASES = ("phi_t", "phi_tb", "phi_b")


def crossings(time, signal, level, rising):
    """Times at which a signal crosses a level in one direction, linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def body_gaps(time, overdrive, phi_b, vdd, start, count):
    """Gap before each body phase and after it, for every body phase that rises after start.

    The switch is on while its overdrive is positive. A switch that turns off after phi_b rises, or
    turns on before phi_b falls, gives a negative gap."""
    rises = crossings(time, phi_b, vdd / 2, True)
    falls = crossings(time, phi_b, vdd / 2, False)
    offs = crossings(time, overdrive, 0.0, False)
    ons = crossings(time, overdrive, 0.0, True)
    before, after = [], []
    for rise in rises[rises >= start]:
        later_falls = falls[falls > rise]
        if later_falls.size == 0:
            continue
        fall = later_falls[0]
        earlier_falls = falls[falls < rise]
        previous = earlier_falls[-1] if earlier_falls.size else rise - PERIOD
        later_rises = rises[rises > fall]
        following = later_rises[0] if later_rises.size else fall + PERIOD
        last_off = offs[offs < fall]
        next_on = ons[ons > rise]
        if last_off.size == 0 or last_off[-1] <= previous:
            raise MeasureError(f"the switch did not turn off between {previous:.4g} s and {fall:.4g} s")
        if next_on.size == 0 or next_on[0] >= following:
            raise MeasureError(f"the switch did not turn on between {rise:.4g} s and {following:.4g} s")
        before.append(rise - last_off[-1])
        after.append(next_on[0] - fall)
    if len(before) != count:
        raise MeasureError(f"{len(before)} body phases after {start:.4g} s, expected {count}")
    return np.array(before), np.array(after)


def overdrive(wave, side):
    """Gate over the lower of the switch's source and drain, less its threshold."""
    inp, hold, gate, threshold = SIDES[side]
    vth = stress.node(wave, threshold)
    if not np.all(np.isfinite(vth)) or np.any(vth <= 0):
        raise MeasureError(f"threshold of the {side} side is not a positive voltage")
    lower = np.minimum(stress.node(wave, inp), stress.node(wave, hold))
    return stress.node(wave, gate) - lower - vth


def phase_edges(time, wave, vdd, start, count):
    """Each phase's crossing of vdd/2 after every clock edge, as delays from that edge in seconds."""
    clock = stress.node(wave, "clk")
    edges = {"sampling": crossings(time, clock, vdd / 2, False),
             "track": crossings(time, clock, vdd / 2, True)}
    directions = {"sampling": {"phi_t": False, "phi_tb": True, "phi_b": True},
                  "track": {"phi_t": True, "phi_tb": False, "phi_b": False}}
    delays = {}
    for edge, times in edges.items():
        times = times[times >= start][:count]
        if times.size != count:
            raise MeasureError(f"{times.size} {edge} edges of clk after {start:.4g} s, expected {count}")
        for phase in PHASES:
            moves = crossings(time, stress.node(wave, phase), vdd / 2, directions[edge][phase])
            found = []
            for instant in times:
                later = moves[(moves > instant) & (moves < instant + PERIOD / 2)]
                if later.size == 0:
                    raise MeasureError(f"{phase} did not move within half a period of the {edge} edge at {instant:.4g} s")
                found.append(later[0] - instant)
            delays[(edge, phase)] = np.array(found)
    return delays


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = stress.read_raw(os.path.join(folder, "clocks.raw"))
    time = wave["time"]
    start = FIRST_CLOCK * PERIOD

    # gap on each side of every body phase, both switches
    phi_b = stress.node(wave, "phi_b")
    least = {}
    for side in SIDES:
        before, after = body_gaps(time, overdrive(wave, side), phi_b, vdd, start, CLOCKS)
        least[side] = (before.min(), after.min())
        print(f"{side} side: switch off {before.min() * 1e12:.1f} to {before.max() * 1e12:.1f} ps "
              f"before phi_b rises, on {after.min() * 1e12:.1f} to {after.max() * 1e12:.1f} ps after it falls")
    print(f"body_gap_off_ps = {min(gap[0] for gap in least.values()) * 1e12:.2f}")
    print(f"body_gap_on_ps = {min(gap[1] for gap in least.values()) * 1e12:.2f}")
    print(f"body_gap_ps = {min(min(gap) for gap in least.values()) * 1e12:.2f}")

    # phase delays from each clock edge
    delays = phase_edges(time, wave, vdd, start, CLOCKS)
    for (edge, phase), values in delays.items():
        print(f"{phase} after the {edge} edge: {values.min() * 1e12:.1f} to {values.max() * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
