"""Nephold calibration logic benches in Icarus."""
import os
import re
import subprocess
import sys
import threading

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUN_SECONDS = 240

# testbench top, its sources and the figure that it prints
BENCHES = [
    ("nephold_cal_tb", ["benches/nephold_cal_tb.sv", "rtl/nephold_cal.sv", "model/nephold_model.sv"],
     "failures"),
    ("nephold_cal_reset_tb", ["benches/nephold_cal_reset_tb.sv", "rtl/nephold_cal.sv"],
     "reset_unknowns"),
]


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"logic: {message}", flush=True)


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    return folder


def run(command, what, echo=None):
    """Run a tool, pass each line of its output to echo as it comes, and return the lines."""
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None

    # Kill a run that hangs rather than wait on it
    watchdog = threading.Timer(RUN_SECONDS, process.kill)
    watchdog.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line.rstrip("\n"))
            if echo:
                echo(lines[-1])
        code = process.wait()
    finally:
        watchdog.cancel()
    if code != 0 and echo:
        raise BenchError(f"{what} failed with code {code}")
    if code != 0:
        text = "\n".join(lines)
        raise BenchError(f"{what} failed with code {code}:\n{text}")
    return lines


def bench(folder, top, sources, figure):
    """Compile and run one testbench and return its figure."""
    binary = os.path.join(folder, top + ".vvp")
    log(f"compiling {top}")
    run(["iverilog", "-g2012", "-I", "model", "-s", top, "-o", binary] + sources, f"iverilog of {top}")

    # Echo the testbench's lines with its figures held back, so that each is printed once
    pattern = re.compile(rf"^{figure} = (\d+)$")

    def echo(line):
        if line.strip() and not pattern.match(line.strip()):
            log(line.strip().replace("=", ":"))

    log(f"running {top}")
    lines = run(["vvp", "-n", binary], f"vvp of {top}", echo)
    with open(os.path.join(folder, top + ".log"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")

    values = [int(match.group(1)) for match in (pattern.match(line.strip()) for line in lines) if match]
    if len(values) != 1:
        raise BenchError(f"{top} printed {figure} {len(values)} times, not once")
    return values[0]


def main():
    folder = work_folder()
    log(f"working in {folder}")
    figures = []
    try:
        for top, sources, figure in BENCHES:
            figures.append((figure, bench(folder, top, sources, figure)))
    except BenchError as error:
        log(f"error: {error}")
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
