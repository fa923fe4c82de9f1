"""Run each block's shortest bench once at the crossings of the specification's ranges."""
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "signoff/nephold.toml"
CROSSED = "build/crossings/nephold_crossings.toml"
RECORD = "runs/crossings.txt"

CORNERS = [
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ss_cold_rc_low", "process": "ss", "vdd": 1.71, "temp": 0, "res": "low", "cap": "low"},
    {"name": "ss_hot_rc_low", "process": "ss", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ff_cold_rc_high", "process": "ff", "vdd": 1.89, "temp": 0, "res": "high", "cap": "high"},
]

# shortest bench that exercises each block
BENCHES = {
    "sfdr": "clocks, comparator, followers and calibration in the whole record",
    "feedthrough": "core with its body switches, in hold",
    "noise": "core, followers and bias, in track",
    "trim": "trim DAC and bias",
}

# every bench at the locked corners with the bias current 20 % off
BIAS_CORNERS = "tt,ss_cold,ss_hot,ff_cold"
BIAS_CURRENTS = "ibias=40u,60u"
BIAS_BENCHES = {
    "sfdr": "SFDR, hold nodes, headroom and stress",
    "feedthrough": "hold feedthrough",
    "noise": "output noise",
    "trim": "trim reach and step",
    "offset": "offset search, one nominal run",
    "startup": "bias start-up",
}


def value(item):
    """One TOML value."""
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def table(lines, header, entries):
    """A table or an array-of-tables entry."""
    lines.append(header)
    lines += [f"{key} = {value(entry)}" for key, entry in entries.items()]
    lines.append("")


def write_config():
    """The project's configuration with its limits merged and the crossings as corners."""
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    with open(os.path.join(ROOT, config.pop("include")), "rb") as handle:
        limits = tomllib.load(handle)
    lines = [f"# Written by scripts/crossings.py from {CONFIG} and its limits, with the crossings as corners", ""]
    lines += [f"kind = {value(limits['kind'])}", f"kit = {value(limits['kit'])}", ""]
    for key in ("models", "library", "spice"):
        for source in (limits, config):
            if key in source:
                table(lines, f"[{key}]", source[key])
    for corner in CORNERS:
        table(lines, "[[corner]]", corner)
    for key in ("cell", "bench"):
        for entry in limits.get(key, []) + config.get(key, []):
            table(lines, f"[[{key}]]", entry)
    for row in limits.get("spec", []) + config.get("spec", []):
        row = {key: entry for key, entry in row.items()
               if key not in ("corners", "reason", "samples", "statistic")}
        table(lines, "[[spec]]", row)
    os.makedirs(os.path.dirname(os.path.join(ROOT, CROSSED)), exist_ok=True)
    with open(os.path.join(ROOT, CROSSED), "w") as handle:
        handle.write("\n".join(lines))


def run(bench):
    """One bench at every crossing, with what signoff sim printed."""
    print(f"crossings: {bench}", flush=True)
    names = ",".join(corner["name"] for corner in CORNERS)
    return simulate(bench, [CROSSED, bench, "--corner", names, "--samples", "0", "-j", "2"])


def run_bias(bench):
    """One bench at the locked corners with the bias current low and high."""
    print(f"crossings: {bench} at {BIAS_CURRENTS}", flush=True)
    return simulate(bench, [CONFIG, bench, "--corner", BIAS_CORNERS, "--at", BIAS_CURRENTS, "--samples", "0",
                            "--out", f"build/crossings/bias_{bench}", "-j", "2"])


def simulate(bench, arguments):
    """Run signoff sim and keep the figure and row lines that it printed."""
    result = subprocess.run(["signoff", "sim"] + arguments, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} ") or line.startswith("row ")]
    if not lines:
        lines = (result.stdout + result.stderr).strip().splitlines()[:3] or ["no output"]
    return bench, result.returncode, lines


def verdicts(results, benches):
    """Record lines for each bench: its verdict, then what signoff sim printed."""
    out = []
    for bench, status, lines in results:
        verdict = "every row met" if status == 0 else "a row missed or a run failed"
        out.append(f"{bench} ({benches[bench]}): {verdict}")
        out += [f"  {line}" for line in lines]
    return out


def main():
    write_config()
    with ThreadPoolExecutor(max_workers=len(BENCHES)) as pool:
        results = list(pool.map(run, BENCHES))
    with ThreadPoolExecutor(max_workers=4) as pool:
        bias_results = list(pool.map(run_bias, BIAS_BENCHES))
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    out = [f"Crossings, made by 'make crossings' on {stamp} with signoff sim on {CROSSED}, one nominal run each.", ""]
    out += ["| corner | process | vdd | temp | res and cap |", "|---|---|---|---|---|"]
    out += [f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c['res']} |" for c in CORNERS]
    out.append("")
    out += verdicts(results, BENCHES)
    out += ["", f"Bias current 20 % off ({BIAS_CURRENTS}) at the locked corners ({BIAS_CORNERS}), "
            f"signoff sim on {CONFIG}, one nominal run each.", ""]
    out += verdicts(bias_results, BIAS_BENCHES)
    with open(os.path.join(ROOT, RECORD), "w") as handle:
        handle.write("\n".join(out) + "\n")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
