"""Offset after a temperature change over the trim's reach"""
import glob
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUT = os.path.join(ROOT, "build", "signoff", "drift_reach")
RECORD = os.path.join(ROOT, "runs", "drift_reach.txt")
OFFSETS = ["-40m", "-20m", "0", "20m", "40m"]
CORNERS = {"ss_cold": "calibrated at 0 C, read at 85 C", "ss_hot": "calibrated at 85 C, read at 0 C"}
MOVE_C = 85.0
LIMIT_MV = 3.0
# margin kept for the output offset that a lane keeps after trim, above the largest that the
# offset rows read over their seeds
TRIMMED_MV = 1.5
DISTANCES = [2, 4, 8, 16, 24, 31]
FIGURES = ["drift_trim_code", "drift_output_before_signed_mv", "drift_output_offset_signed_mv"]


def log(message):
    print(f"drift_reach: {message}", flush=True)


def figures(folder):
    """The figures that the drift bench's post script printed in one run folder."""
    path = os.path.join(folder, "post.log")
    if not os.path.exists(path):
        raise RuntimeError(f"no post.log in {folder}")
    with open(path, encoding="latin-1") as handle:
        text = handle.read()
    errors = re.findall(r"^drift_post: error: (.*)$", text, re.MULTILINE)
    if errors:
        raise RuntimeError(errors[0])
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise RuntimeError(f"{path} prints {name} {len(values)} times")
        found[name] = float(values[0])
    return found


def slope(rows):
    """Drift in mV for each code from midscale, fitted through the runs of one corner."""
    distance = np.array([row["drift_trim_code"] - 31.5 for row in rows])
    drift = np.array([row["drift_output_offset_signed_mv"] - row["drift_output_before_signed_mv"]
                      for row in rows])
    if np.ptp(distance) < 8:
        raise RuntimeError("the runs span too few codes for a slope")
    fitted, intercept = np.polyfit(distance, drift, 1)
    return float(fitted), float(intercept)


def main():
    command = ["signoff", "sim", "signoff/nephold.toml", "drift", "--corner", ",".join(CORNERS),
               "--samples", "0", "--at", "trim_offset=" + ",".join(OFFSETS), "-j", "3", "--out", OUT]
    returncode = 0
    if "--record-only" in sys.argv[1:]:
        log(f"reading the runs already in {os.path.relpath(OUT, ROOT)}")
        returncode = int(open(os.path.join(OUT, "returncode")).read())
    else:
        log(" ".join(command))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        returncode = result.returncode
        with open(os.path.join(OUT, "returncode"), "w") as handle:
            handle.write(f"{returncode}\n")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [f"# Written by scripts/drift_reach.py (make drift-reach) on the drift bench, "
             f"trim offsets {', '.join(OFFSETS)}, no mismatch, tree of commit {commit}.", ""]
    failures = []
    for corner, move in CORNERS.items():
        rows = []
        for folder in sorted(glob.glob(os.path.join(OUT, "spec", "drift", f"{corner}_*"))):
            where = os.path.basename(folder)
            try:
                row = figures(folder)
            except RuntimeError as error:
                failures.append(f"{where}: {error}")
                continue
            rows.append(row)
            lines.append(f"{where}: code {row['drift_trim_code']:.0f}, output offset "
                         f"{row['drift_output_before_signed_mv']:+.3f} mV before the move and "
                         f"{row['drift_output_offset_signed_mv']:+.3f} mV after it")
        try:
            per_code, at_midscale = slope(rows)
        except RuntimeError as error:
            failures.append(f"{corner}: {error}")
            continue
        lines.append(f"{corner} ({move}): drift {per_code:+.4f} mV a code from midscale, "
                     f"{at_midscale:+.3f} mV at midscale, over the {MOVE_C:.0f} C move")
        for distance in DISTANCES:
            drift = abs(per_code) * distance + abs(at_midscale)
            allowed = MOVE_C * (LIMIT_MV - TRIMMED_MV) / drift if drift > 0 else float("inf")
            lines.append(f"  {distance:2d} codes from midscale: {drift:.2f} mV over the move, "
                         f"recalibrate within {min(allowed, MOVE_C):.0f} C")
        lines.append("")
    if returncode != 0:
        failures.append(f"signoff sim exited with {returncode}")
    lines += [f"failure: {failure}" for failure in failures] or ["failures: none"]
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log(f"wrote {os.path.relpath(RECORD, ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
