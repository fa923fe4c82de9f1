"""Tests of the extraction's finger merge."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import reduce_extraction  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")


def reduced_devices():
    with open(CASE) as handle:
        lines, merged, dropped = reduce_extraction.reduce(handle.read().splitlines())
    return lines, merged, dropped


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_fingers_of_one_size_merge_with_their_areas_by_side():
    print("two 2 um fingers facing opposite ways become one device of 4 um")
    lines, merged, dropped = reduced_devices()
    pair = [line for line in lines if line and " in " in line and "fet" in line]
    assert len(pair) == 1
    words = pair[0].split()
    assert words[1:4] == ["out", "in", "vss"]
    values = parameters(pair[0])
    assert float(values["w"]) == pytest.approx(4.0)
    assert int(values["nf"]) == 2
    assert float(values["ad"]) == pytest.approx(0.6 + 0.9)
    assert float(values["as"]) == pytest.approx(0.3 + 0.3)


def test_other_widths_stay_apart_and_gate_loads_stay():
    print("a 4 um and a 2 um finger on the same nets, and a gate load with drain on source")
    lines, merged, dropped = reduced_devices()
    widths = sorted(float(parameters(line)["w"]) for line in lines
                    if line and " bias vdd vdd " in line)
    assert widths == [2.0, 4.0]
    assert any(line.split()[1:4] == ["vss", "out", "vss"] for line in lines if line)
    assert merged == 4
    assert dropped == 1


def test_resistors_capacitors_and_subcircuit_lines_pass_through():
    print("the resistor, the capacitor and the subcircuit lines are kept as written")
    lines, merged, dropped = reduced_devices()
    assert "X6 in bias vss sky130_fd_pr__res_high_po_0p69 l=1.5" in lines
    assert "Cw0 out vss 1.5e-15" in lines
    assert lines[1].startswith(".subckt two_fingers")
    assert lines[-1] == ".ends two_fingers"


def test_a_garbled_device_fails(tmp_path):
    print("a transistor with no width and a missing file must fail")
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce(["X0 a b c d sky130_fd_pr__nfet_01v8 l=0.15"])
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce(["X0 a b c d sky130_fd_pr__nfet_01v8 w=one l=0.15"])
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "reduce_extraction.py"),
                             str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
