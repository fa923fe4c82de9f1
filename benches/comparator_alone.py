"""Nephold comparator's own trim and residual offset"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

PERIOD = 4e-9
STROBE_RISE = 2.3e-9
READ_AT = 3.9e-9
SEARCH_STOP = 4.2e-9
BITS = 6
VOTES = 3

# follower outputs' common mode with the inputs at 1.0 V
COMMON = 0.45

# fine ramp at the gates, one level a clock, changed 0.5 ns into each clock
RAMP_FROM = -3.5e-3
RAMP_STEP = 0.25e-3
RAMP_LEVELS = 29
RAMP_CHANGE = 0.5e-9
RAMP_EDGE = 50e-12

# Decision noise in the search, as in the lane's offset bench: a current between the
# integrating nodes, the largest that the comparator bench reads over the corners.
NOISE_AMPS = 1.44e-6

DECK = """Nephold comparator alone
.include {header}
.include {netlist}
.include {root}/circuits/nephold_bias.spice
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 chgtol=1e-14 method=gear

* supply and bias, the trim units' reference from the lane's bias block
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 50u
xbias ibias nbias pbias vdd vss nephold_bias

* inputs at the follower outputs' common mode, through about a follower's 1/gm, and their loads
vcommon common 0 {common}
vramp ramp 0 pwl({ramp})
bsourcep sourcep 0 v=v(common) + v(ramp)/2
bsourcen sourcen 0 v=v(common) - v(ramp)/2
rsourcep sourcep outp 80
rsourcen sourcen outn 80
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

xcomparator outp outn strobe dec cmp_en short short_b ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0
+ ctrimb5 ctrimb4 ctrimb3 ctrimb2 ctrimb1 ctrimb0 pbias vdd vss nephold_comparator

* strobe in hold, as the clock block drives it
vstrobe strobe 0 pulse(0 {vdd} {strobe_rise} 60p 60p 1.6n {period})

* code, short and enable through kit inverter pairs, as the logic drives them
{drivers}

* decision noise between the integrating nodes while strobed
vnoise noise 0 0
bnoise xcomparator.xb xcomparator.xa i=v(noise)*v(strobe)/{vdd}

.control
set num_threads=1
{search}
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"comparator_alone: {message}", flush=True)


def environment():
    """Corner, seed and files that signoff sets."""
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "seed": int(os.environ.get("SIGNOFF_SEED", "0") or 0),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from None


def ramp_levels():
    return RAMP_FROM + RAMP_STEP * np.arange(RAMP_LEVELS)


def ramp_points():
    """PWL points of the ramp, each level held from 0.5 ns into its clock."""
    points = [(0.0, RAMP_FROM)]
    for clock, level in enumerate(ramp_levels()[1:], start=1):
        change = clock * PERIOD + RAMP_CHANGE
        points += [(change, points[-1][1]), (change + RAMP_EDGE, level)]
    return " ".join(f"{time:.4e} {level:.6e}" for time, level in points)


def drivers():
    """A kit inverter pair from each bench level to the comparator's input and its complement."""
    lines = []
    for name, true, false in ([(f"code{bit}", f"ctrim{bit}", f"ctrimb{bit}") for bit in range(BITS)]
                              + [("shorted", "short", "short_b"), ("enable", "cmp_en", "cmp_en_b")]):
        lines.append(f"v{name} {name} 0 0")
        lines.append(f"xi{name}a {name} vss vss vdd vdd {false} sky130_fd_sc_hd__inv_1")
        lines.append(f"xi{name}b {false} vss vss vdd vdd {true} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def noise_draws(seed, count):
    """Seeded gaussian decision noise, one value a decision."""
    return np.random.default_rng(1000 + seed).standard_normal(count) * NOISE_AMPS


def decide(vdd):
    """Control lines for one decision, left in the variable one (1 or 0).

    Each tran opens a plot of its own, so the search keeps its state in variables."""
    return [f"tran 10p {SEARCH_STOP:.3e} 0 10p",
            "let decision = -1",
            f"meas tran decision find v(dec) at={READ_AT:.3e}",
            "if decision < 0",
            "  echo \"Error: no decision read\"",
            "  quit 1",
            "end",
            "set one = 0",
            f"if decision > {vdd / 2}",
            "  set one = 1",
            "end"]


def search_lines(vdd, name, noise):
    """Control lines for one search from the reset code, bit 0 by the majority of three."""
    lines = [f"alter vcode{bit} dc = {vdd if bit == BITS - 1 else 0}" for bit in range(BITS)]
    draw = iter(noise)
    for bit in range(BITS - 1, -1, -1):
        votes = VOTES if bit == 0 else 1
        lines.append("set ones = 0")
        for _ in range(votes):
            lines.append(f"alter vnoise dc = {next(draw):.6e}")
            lines += decide(vdd)
            lines += ["let count = $ones + $one", "set ones = $&count"]
        lines += [f"echo \"{name} bit {bit} ones $ones of {votes}\"",
                  f"if $ones > {votes // 2}",
                  f"  alter vcode{bit} dc = 0",
                  "end"]
        if bit > 0:
            lines.append(f"alter vcode{bit - 1} dc = {vdd}")
    return lines


def search_script(vdd, noise):
    """Control lines for the searches with the inputs shorted, then the fine ramp.

    A quiet search is printed for comparison, and the noisy one sets the code that is read."""
    lines = [f"alter venable dc = {vdd}", f"alter vshorted dc = {vdd}", "save v(dec)"]
    lines += search_lines(vdd, "quiet", [0.0] * len(noise))
    lines += search_lines(vdd, "search", noise)

    # fine ramp with the code held, the inputs apart and no noise
    stop = RAMP_LEVELS * PERIOD
    lines += ["alter vnoise dc = 0", "alter vshorted dc = 0",
              f"alter vramp pwl = [ {ramp_points()} ]",
              "save v(dec) v(outp) v(outn) v(strobe)",
              f"tran 10p {stop:.4e} 0 10p",
              "wrdata comparator_ramp.txt v(dec) v(outp) v(outn) v(strobe)"]
    return "\n".join(lines)


def residual_offset(time, wave, vdd):
    """Offset at the decision, input-referred at the gates, from the fine ramp.

    The gates' differential is read as each strobe rises, and the offset is minus the
    midpoint between the last level decided 0 and the first decided 1."""
    clocks = np.arange(RAMP_LEVELS)
    gates = measure.sample_at(time, wave["outp"] - wave["outn"], clocks * PERIOD + STROBE_RISE)
    decisions = measure.sample_at(time, wave["dec"], clocks * PERIOD + READ_AT) > vdd / 2
    gain = np.polyfit(ramp_levels(), gates, 1)[0]
    if not 0.5 < gain < 1.2:
        raise measure.MeasureError(f"the gates follow the ramp with a gain of {gain:.3f}")
    if decisions[0]:
        raise measure.MeasureError("the decision is 1 at the bottom of the ramp")
    if not decisions[-1]:
        raise measure.MeasureError("the decision is 0 at the top of the ramp")
    first = int(np.argmax(decisions))
    return -float(gates[first - 1] + gates[first]) / 2


def found_code(text, name="search"):
    """Trim code that a search kept, from the decisions it echoed."""
    code = 0
    for bit in range(BITS - 1, -1, -1):
        found = re.findall(rf"^{name} bit {bit} ones (\S+) of (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise measure.MeasureError(f"the log gives bit {bit}'s decision {len(found)} times")
        ones, votes = round(float(found[0][0])), int(found[0][1])
        if ones <= votes // 2:
            code |= 1 << bit
    return code


def run(env):
    """Write the deck, run it and return its log."""
    deck = DECK.format(header=env["header"], netlist=env["netlist"], root=ROOT, vdd=env["vdd"],
                       common=COMMON,
                       ramp="0 0 1 0", strobe_rise=f"{STROBE_RISE:.3e}", period=f"{PERIOD:.3e}",
                       drivers=drivers(), search=search_script(env["vdd"], noise_draws(env["seed"], BITS + VOTES - 1)))
    path = os.path.join(env["folder"], "comparator_alone.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(env["folder"], "comparator_alone.log")
    log(f"ngspice {path}, seed {env['seed']}")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=env["folder"],
                                stdout=handle, stderr=subprocess.STDOUT, check=False)
    with open(log_path, encoding="latin-1") as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed, see {log_path}")
    return text


def main():
    env = environment()
    text = run(env)
    code = found_code(text)
    quiet = found_code(text, "quiet")
    log(f"trim code {code}, {quiet} without decision noise")
    time, wave = measure.load_wrdata(os.path.join(env["folder"], "comparator_ramp.txt"),
                                     ["dec", "outp", "outn", "strobe"])
    offset = residual_offset(time, wave, env["vdd"])
    common = float(np.mean(wave["outp"] + wave["outn"]) / 2)
    print(f"cmp_code = {code}")
    print(f"cmp_code_quiet = {quiet}")
    print(f"gate_common_v = {common:.4f}")
    print(f"offset_after_signed_mv = {offset * 1e3:.3f}")
    print(f"offset_after_mv = {abs(offset) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"comparator_alone: error: {error}")
        sys.exit(1)
