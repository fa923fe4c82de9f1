"""Clock phase order at the skewed process corners"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import clocks_post  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

FOLDER = "build/phase_order"
CONFIG = f"{FOLDER}/phase_order.toml"
RECORD = "runs/phase_order.txt"

# (process, vdd, temp); the reference and the four ends of the supply and temperature ranges
CONDITIONS = [(process, vdd, temp) for process in ("sf", "fs")
              for vdd, temp in ((1.8, 27), (1.71, 0), (1.71, 85), (1.89, 0), (1.89, 85))]


def corner_name(process, vdd, temp):
    return f"{process}_{vdd:.2f}_{temp}c".replace(".", "v")


def write_config():
    # add the skewed corners to the clock block's own configuration
    lines = ['include = "signoff/nephold_clocks.toml"', 'name = "phase_order"', ""]
    for process, vdd, temp in CONDITIONS:
        lines += ["[[corner]]", f'name = "{corner_name(process, vdd, temp)}"', f'process = "{process}"',
                  f"vdd = {vdd}", f"temp = {temp}", ""]
    os.makedirs(FOLDER, exist_ok=True)
    with open(CONFIG, "w") as handle:
        handle.write("\n".join(lines))


def measure(folder, vdd):
    """Phase delays at both clock edges and the body phase gaps of one run."""
    wave = stress.read_raw(os.path.join(folder, "clocks.raw"))
    time = wave["time"]
    start = clocks_post.FIRST_CLOCK * clocks_post.PERIOD
    delays = clocks_post.phase_edges(time, wave, vdd, start, clocks_post.CLOCKS)
    phi_b = stress.node(wave, "phi_b")
    gaps = [clocks_post.body_gaps(time, clocks_post.overdrive(wave, side), phi_b, vdd, start, clocks_post.CLOCKS)
            for side in clocks_post.SIDES]
    off = min(before.min() for before, _ in gaps)
    on = min(after.min() for _, after in gaps)
    return delays, off, on


def order(delays, edge):
    # phases by their mean delay after the edge
    means = {phase: delays[(edge, phase)].mean() for phase in clocks_post.PHASES}
    return " < ".join(sorted(means, key=means.get))


def row(name, delays, off, on):
    ps = {key: value * 1e12 for key, value in delays.items()}
    sampling = ps[("sampling", "phi_tb")] - ps[("sampling", "phi_t")]
    track = ps[("track", "phi_t")] - ps[("track", "phi_tb")]
    cells = [name]
    for edge, phases in (("sampling", ("phi_t", "phi_tb", "phi_b")), ("track", ("phi_b", "phi_tb", "phi_t"))):
        cells += [f"{ps[(edge, phase)].min():.1f}-{ps[(edge, phase)].max():.1f}" for phase in phases]
    cells += [f"{sampling.min():.1f}", f"{track.min():.1f}", f"{off * 1e12:.1f}", f"{on * 1e12:.1f}",
              f"{order(delays, 'sampling')}; {order(delays, 'track')}"]
    failures = []
    if sampling.min() <= 0:
        failures.append(f"{name}: phi_tb rose before phi_t fell at the sampling edge ({sampling.min():.1f} ps)")
    if track.min() <= 0:
        failures.append(f"{name}: phi_t rose before phi_tb fell at the track edge ({track.min():.1f} ps)")
    if min(off, on) < 0:
        failures.append(f"{name}: body phase gap {min(off, on) * 1e12:.1f} ps")
    return "| " + " | ".join(cells) + " |", failures


def main(names):
    os.chdir(ROOT)
    write_config()
    conditions = [c for c in CONDITIONS if not names or corner_name(*c) in names]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.split()[1::2]
    if changed:
        commit += f" with uncommitted changes to {', '.join(changed)}"
    rows, failures = [], []

    # run each corner alone, since every run empties the bench's folder
    for process, vdd, temp in conditions:
        name = corner_name(process, vdd, temp)
        print(f"phase_order: {name}", flush=True)
        result = subprocess.run(["signoff", "sim", CONFIG, "clocks", "--corner", name],
                                capture_output=True, text=True)
        folder = f"build/signoff/phase_order.sim.clocks/spec/clocks/{name}"
        try:
            delays, off, on = measure(folder, vdd)
        except MeasureError as error:
            lines = [line for line in (result.stdout + result.stderr).splitlines() if name in line or "rror" in line]
            failures.append(f"{name}: no figures ({error}); signoff sim said: {' / '.join(lines[-3:]) or 'nothing'}")
            print(f"phase_order: {name} failed: {error}", flush=True)
            continue
        text, found = row(name, delays, off, on)
        rows.append(text)
        failures += found
        print(f"phase_order: {text}", flush=True)

    # write the record
    header = ("| Corner | phi_t falls | phi_tb rises | phi_b rises | phi_b falls | phi_tb falls | phi_t rises "
              "| phi_tb after phi_t, sampling | phi_t after phi_tb, track | switch off to phi_b | phi_b to switch on "
              "| Order at sampling; track edge |\n" + "|---" * 12 + "|")
    with open(RECORD, "w") as handle:
        handle.write("# Clock phase order at the skewed process corners\n\n"
                     f"Made by `make phase-order` on commit {commit}: the clocks bench (benches/clocks.sp) run by "
                     "`signoff sim` on the drawn clock block and the drawn core, both extracted by Magic, at the kit's "
                     "sf and fs corners with res and cap typical. Delays are in ps from clk crossing vdd/2 at the "
                     "block's pin to each phase crossing vdd/2, as the least and largest over the 32 clocks "
                     "of the record. The gaps are the least over both switches, read at each switch's threshold.\n\n")
        handle.write(header + "\n" + "\n".join(rows) + "\n\n")
        handle.write("Failures:\n\n" + ("\n".join(f"- {line}" for line in failures) if failures else "- none") + "\n")
    print(f"phase_order: wrote {RECORD}, {len(rows)} of {len(conditions)} corners measured, {len(failures)} failures")
    return 1 if failures or len(rows) != len(conditions) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
