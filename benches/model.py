"""Nephold model against the transistors at one corner."""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sfdr_post  # noqa: E402
import stress  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
# input levels, named as the sampler deck writes them
LEVELS = ["0.75", "0.8", "0.85", "0.9", "0.95", "1.0", "1.05", "1.1", "1.15", "1.2", "1.25"]
LEVEL_VALUES = [float(level) for level in LEVELS]
FIT_CENTRE_V = 1.0
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23

# sampler deck timing and test values (benches/model_sampler.sp)
RON_AMPS = 200e-6
RON_READ = 21.7e-9
PEDESTAL_READ = 23.8e-9
STEP_V = 0.1
FEEDTHROUGH_BEFORE = 26.5e-9
FEEDTHROUGH_AFTER = 27.9e-9
HOLD_AMPS = 10e-6
HOLD_SECONDS = 1.05e-9
HOLD_BEFORE = 30.2e-9
HOLD_AFTER = 31.6e-9

# follower fit range, the hold nodes' swing with margin
FOLLOWER_LOW, FOLLOWER_HIGH = 0.7, 1.3

SHORT_SAMPLES, SHORT_CYCLES = 64, 31
LONG_SAMPLES, LONG_CYCLES = 8192, 3967
LONG_SEED = 1


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", flush=True)


def environment():
    """Corner and files that signoff sets."""
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from None


def netlist_cells(path):
    """Names of the subcircuits that the netlist defines."""
    with open(path, encoding="latin-1") as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}


def expand(path, cells):
    """A deck's text with the project's includes written out, less the listed cells."""
    lines = []
    with open(path, encoding="latin-1") as handle:
        text = handle.read().replace("$ROOT", ROOT)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            target = words[1].strip("'\"")
            with open(target, encoding="latin-1") as handle:
                defined = {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", handle.read(),
                                                                   re.MULTILINE | re.IGNORECASE)}
            if defined and defined <= cells:
                continue
            lines += expand(target, cells)
        else:
            lines.append(line)
    return lines


def write_deck(env, source, name):
    """The deck at the corner: title, models, the listed cells, then its body."""
    cells = netlist_cells(env["netlist"])
    body = expand(os.path.join(ROOT, source), cells)
    lines = [body[0], f".include {env['header']}", f".include {env['netlist']}"] + body[1:]
    path = os.path.join(env["folder"], name)
    with open(path, "w", encoding="latin-1") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def ngspice(env, deck):
    """Run one deck in the run folder and return its log."""
    name = os.path.splitext(os.path.basename(deck))[0]
    log_path = os.path.join(env["folder"], name + ".log")
    log(f"ngspice {os.path.basename(deck)}")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=env["folder"],
                                stdout=handle, stderr=subprocess.STDOUT, check=False)
    with open(log_path, encoding="latin-1") as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {deck}, see {log_path}")
    return text


def columns(path, count):
    """The value columns of a wrdata file (each column follows its own time column)."""
    if not os.path.exists(path):
        raise BenchError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise BenchError(f"{path} has {data.shape[1]} columns, not {2 * count}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise BenchError(f"{instant} s lies outside the transient")
    return float(np.interp(instant, time, signal))


def sampler_figures(env):
    """On-resistance, pedestal, feedthrough and hold capacitance at each input level."""
    ngspice(env, write_deck(env, "benches/model_sampler.sp", "sampler.sp"))
    resistance, pedestal, feedthrough, capacitance = [], [], [], []
    for level in LEVELS:
        time, (inp, inn, holdp, holdn) = columns(
            os.path.join(env["folder"], f"sampler_{level}.txt"), 4)

        # drop across the switch with the test current, against the quiet side
        drop = at(time, holdp, RON_READ) - at(time, holdn, RON_READ)
        resistance.append(drop / RON_AMPS)

        # held value against the level on the quiet side
        pedestal.append(at(time, holdn, PEDESTAL_READ) - at(time, inn, PEDESTAL_READ))

        # hold node's share of the input step
        moved = ((at(time, holdp, FEEDTHROUGH_AFTER) - at(time, holdn, FEEDTHROUGH_AFTER))
                 - (at(time, holdp, FEEDTHROUGH_BEFORE) - at(time, holdn, FEEDTHROUGH_BEFORE)))
        stepped = at(time, inp, FEEDTHROUGH_AFTER) - at(time, inp, FEEDTHROUGH_BEFORE)
        if abs(stepped - STEP_V) > 1e-3:
            raise BenchError(f"the input step at level {level} was {stepped} V")
        feedthrough.append(moved / stepped)

        # charge over voltage on the hold node
        rise = ((at(time, holdn, HOLD_AFTER) - at(time, holdp, HOLD_AFTER))
                - (at(time, holdn, HOLD_BEFORE) - at(time, holdp, HOLD_BEFORE)))
        capacitance.append(HOLD_AMPS * HOLD_SECONDS / rise)
    for name, values in (("resistance", resistance), ("capacitance", capacitance)):
        if min(values) <= 0:
            raise BenchError(f"a {name} came out negative: {values}")
    return (np.array(resistance), np.array(pedestal), float(np.mean(feedthrough)),
            float(np.mean(capacitance)))


def output_figures(env):
    """Follower transfer, trim step and output noise."""
    text = ngspice(env, write_deck(env, "benches/model_output.sp", "output.sp"))
    hold, (outp, outn) = columns(os.path.join(env["folder"], "transfer.txt"), 2)
    values = {}
    for name in ("differential_31", "differential_32", "output_noise_v"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"output.log prints {name} {len(found)} times")
        values[name] = float(found[0])
    return hold, (outp + outn) / 2, values


def comparator_step(env):
    """Comparator trim step at the hold nodes, the mean over its codes."""
    text = ngspice(env, write_deck(env, "benches/model_comparator.sp", "comparator.sp"))
    found = re.findall(r"^cmp_trim_step_mv = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"comparator.log prints cmp_trim_step_mv {len(found)} times")
    step = float(found[0]) * 1e-3
    if not step > 0:
        raise BenchError(f"the comparator trim runs the wrong way, step {step * 1e3:.4f} mV")
    return step


def fit(levels, values, order):
    """Polynomial about the fit centre, lowest order first, and its worst residual."""
    offset = np.asarray(levels) - FIT_CENTRE_V
    coefficients = np.polyfit(offset, values, order)[::-1]
    residual = np.max(np.abs(np.polyval(coefficients[::-1], offset) - values))
    return coefficients, float(residual)


def write_parameters(env, figures):
    """The model's parameter file for this corner."""
    path = os.path.join(env["folder"], "nephold_params.svh")
    lines = [f"// Nephold model parameters at {env['corner']}, generated by benches/model.py",
             "// from block simulations of the corner's netlists; do not edit."]
    for name, number in figures.items():
        lines.append(f"localparam real {name} = {number:.9e};")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def model_record(env, samples, cycles, noise_scale, name):
    """Run the model in Icarus on one coherent record and return its samples."""
    record = os.path.join(env["folder"], name + ".txt")
    binary = os.path.join(env["folder"], name + ".vvp")
    top = "nephold_record_tb"
    compile_command = [
        "iverilog", "-g2012", "-I", env["folder"], "-o", binary,
        f"-P{top}.SAMPLES={samples}", f"-P{top}.CYCLES={cycles}", f"-P{top}.SEED={LONG_SEED}",
        f"-P{top}.NOISE_SCALE={noise_scale}", f'-P{top}.RECORD="{record}"',
        os.path.join(ROOT, "model/nephold_model.sv"), os.path.join(ROOT, "model/nephold_record_tb.sv"),
    ]
    log(f"icarus record of {samples} samples, noise scale {noise_scale}")
    for command in (compile_command, ["vvp", "-n", binary]):
        result = subprocess.run(command, capture_output=True, text=True, check=False)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise BenchError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    data = np.loadtxt(record)
    if data.shape != (samples,):
        raise BenchError(f"{record} holds {data.shape} values, not {samples}")
    return data


def transistor_record(env):
    """The sfdr deck's record at this corner, whole circuit on transistors."""
    ngspice(env, write_deck(env, "benches/sfdr.sp", "sfdr.sp"))
    raw_path = os.path.join(env["folder"], "sfdr.raw")
    try:
        raw = stress.read_raw(raw_path)
    finally:
        if os.path.exists(raw_path):
            os.remove(raw_path)
    time = raw["time"]
    done_at = measure.first_rise(time, stress.node(raw, "done"), float(os.environ["SIGNOFF_VDD"]) / 2)
    if done_at is None or done_at > sfdr_post.SINE_CLOCK * sfdr_post.PERIOD:
        raise BenchError("done was not high when the sine started")
    clocks = range(sfdr_post.FIRST_SAMPLE, sfdr_post.FIRST_SAMPLE + sfdr_post.SAMPLES)
    instants = [(clock + 1) * sfdr_post.PERIOD - sfdr_post.READ_BEFORE_TRACK for clock in clocks]
    return (measure.sample_at(time, stress.node(raw, "outp"), instants)
            - measure.sample_at(time, stress.node(raw, "outn"), instants))


def main():
    env = environment()

    # block simulations
    resistance, pedestal, feedthrough, capacitance = sampler_figures(env)
    hold, follower, output = output_figures(env)
    comparator_trim_step = comparator_step(env)
    window = (hold >= FOLLOWER_LOW) & (hold <= FOLLOWER_HIGH)
    resistance_fit, resistance_error = fit(LEVEL_VALUES, resistance, 3)
    pedestal_fit, pedestal_error = fit(LEVEL_VALUES, pedestal, 3)
    follower_fit, follower_error = fit(hold[window], follower[window], 5)
    gain = follower_fit[1]
    trim_step = (output["differential_32"] - output["differential_31"]) / gain
    sampled_noise = np.sqrt(2 * BOLTZMANN * (env["temp"] + 273.15) / capacitance) * gain
    noise = float(np.hypot(output["output_noise_v"], sampled_noise))
    for level, ohms, volts in zip(LEVEL_VALUES, resistance, pedestal):
        log(f"level {level:.2f} V: on-resistance {ohms:.2f} ohm, pedestal {volts * 1e3:.3f} mV")
    print(f"on_resistance_ohm = {resistance[LEVEL_VALUES.index(FIT_CENTRE_V)]:.3f}")
    print(f"pedestal_mv = {pedestal[LEVEL_VALUES.index(FIT_CENTRE_V)] * 1e3:.4f}")
    print(f"hold_capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"feedthrough_db = {20 * np.log10(max(abs(feedthrough), 1e-12)):.2f}")
    print(f"follower_gain = {gain:.4f}")
    print(f"trim_step_mv = {trim_step * 1e3:.4f}")
    print(f"cmp_trim_step_mv = {comparator_trim_step * 1e3:.4f}")
    print(f"noise_uv = {noise * 1e6:.2f}")
    log(f"worst fit residuals: on-resistance {resistance_error:.3f} ohm, pedestal "
        f"{pedestal_error * 1e6:.1f} uV, follower {follower_error * 1e6:.1f} uV")

    # model records
    figures = {"FIT_CENTRE_V": FIT_CENTRE_V, "SOURCE_OHMS": SOURCE_OHMS, "HOLD_FARADS": capacitance}
    figures.update({f"RON_{order}": value for order, value in enumerate(resistance_fit)})
    figures.update({f"PEDESTAL_{order}": value for order, value in enumerate(pedestal_fit)})
    figures["FEEDTHROUGH"] = feedthrough
    figures.update({f"FOLLOWER_{order}": value for order, value in enumerate(follower_fit)})
    figures["TRIM_STEP_V"] = trim_step
    figures["NOISE_RMS_V"] = noise
    figures["CMP_TRIM_STEP_V"] = comparator_trim_step * gain
    write_parameters(env, figures)
    short = model_record(env, SHORT_SAMPLES, SHORT_CYCLES, 0.0, "model_short")
    long = model_record(env, LONG_SAMPLES, LONG_CYCLES, 1.0, "model_long")
    model_sfdr = measure.sfdr_db(short, SHORT_CYCLES)
    print(f"sfdr_db = {model_sfdr:.3f}")
    print(f"long_sfdr_db = {measure.sfdr_db(long, LONG_CYCLES):.3f}")
    print(f"sndr_db = {measure.sndr_db(long, LONG_CYCLES):.3f}")

    # transistors on the same record
    transistors = transistor_record(env)
    np.savetxt(os.path.join(env["folder"], "transistor_short.txt"), transistors, fmt="%.12e")
    transistor_sfdr = measure.sfdr_db(transistors, SHORT_CYCLES)
    print(f"transistor_sfdr_db = {transistor_sfdr:.3f}")
    for name, record in (("model", short), ("transistor", transistors)):
        spur_bin, spur_db = measure.largest_spur(record, SHORT_CYCLES)
        log(f"{name} largest spur in bin {spur_bin} at {spur_db:.1f} dBc")
    print(f"sfdr_error_db = {abs(model_sfdr - transistor_sfdr):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model: error: {error}")
        sys.exit(1)
