"""Tests of the drawn comparator's residual offset and trim code readings."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import comparator_alone  # noqa: E402
import measure  # noqa: E402

VDD = 1.8


def ramp_record(threshold, gain=0.93, gate_offset=0.0):
    """Gates and decisions on the fine ramp for a comparator that decides 1 above a threshold."""
    levels = comparator_alone.ramp_levels()
    time = np.arange(0, len(levels) * comparator_alone.PERIOD, 0.05e-9)
    clock = np.minimum((time // comparator_alone.PERIOD).astype(int), len(levels) - 1)
    gates = gain * levels[clock] + gate_offset
    decided = gain * levels + gate_offset > threshold
    wave = {"outp": 0.48 + gates / 2, "outn": 0.48 - gates / 2,
            "dec": np.where(decided[clock], VDD, 0.0), "strobe": np.zeros_like(time)}
    return time, wave


def expected(threshold, gain=0.93, gate_offset=0.0):
    gates = gain * comparator_alone.ramp_levels() + gate_offset
    first = int(np.argmax(gates > threshold))
    return -(gates[first - 1] + gates[first]) / 2


def test_residual_offset_reads_a_known_threshold():
    print("comparator deciding 1 above +0.55 mV at the gates")
    time, wave = ramp_record(0.55e-3)
    offset = comparator_alone.residual_offset(time, wave, VDD)
    assert offset == pytest.approx(expected(0.55e-3), abs=1e-9)
    assert -0.55e-3 - 0.1e-3 < offset < -0.55e-3 + 0.1e-3


def test_residual_offset_keeps_the_sign_and_the_gate_offset():
    print("threshold at -0.8 mV, then with 0.3 mV between the sources at the gates")
    time, wave = ramp_record(-0.8e-3)
    assert comparator_alone.residual_offset(time, wave, VDD) == pytest.approx(expected(-0.8e-3), abs=1e-9)
    assert comparator_alone.residual_offset(time, wave, VDD) > 0
    time, wave = ramp_record(-0.8e-3, gate_offset=0.3e-3)
    offset = comparator_alone.residual_offset(time, wave, VDD)
    assert offset == pytest.approx(expected(-0.8e-3, gate_offset=0.3e-3), abs=1e-9)
    assert 0.7e-3 < offset < 0.9e-3


def test_residual_offset_fails_when_the_ramp_misses_the_threshold():
    print("thresholds below and above the ramp")
    for threshold in (-5e-3, 5e-3):
        time, wave = ramp_record(threshold)
        with pytest.raises(measure.MeasureError):
            comparator_alone.residual_offset(time, wave, VDD)


def test_residual_offset_fails_on_gates_that_do_not_follow():
    print("gates flat against the ramp")
    time, wave = ramp_record(0.0)
    wave["outp"] = np.full_like(time, 0.48)
    wave["outn"] = np.full_like(time, 0.48)
    with pytest.raises(measure.MeasureError):
        comparator_alone.residual_offset(time, wave, VDD)


def test_missing_ramp_record_fails(tmp_path):
    print("no ramp record in the run folder")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(tmp_path / "comparator_ramp.txt"), ["dec", "outp", "outn", "strobe"])


def test_found_code_follows_the_decisions():
    print("decisions 1 0 0 1 0 and two of three ones on bit 0")
    lines = ["search bit 5 ones 1 of 1", "search bit 4 ones 0 of 1", "search bit 3 ones 0 of 1",
             "search bit 2 ones 1 of 1", "search bit 1 ones 0 of 1", "search bit 0 ones 2 of 3"]
    assert comparator_alone.found_code("\n".join(lines)) == 0b011010
    lines[-1] = "search bit 0 ones 1.000000e+00 of 3"
    assert comparator_alone.found_code("\n".join(lines)) == 0b011011


def test_found_code_fails_on_a_missing_decision():
    print("the log lacks bit 2")
    lines = ["search bit 5 ones 1 of 1", "search bit 4 ones 0 of 1", "search bit 3 ones 0 of 1",
             "search bit 1 ones 0 of 1", "search bit 0 ones 2 of 3"]
    with pytest.raises(measure.MeasureError):
        comparator_alone.found_code("\n".join(lines))


def test_found_code_reads_each_search_by_its_name():
    print("a quiet search and a noisy one in the same log")
    quiet = [f"quiet bit {bit} ones 0 of {3 if bit == 0 else 1}" for bit in range(5, -1, -1)]
    noisy = [f"search bit {bit} ones 1 of {3 if bit == 0 else 1}" for bit in range(5, -1, -1)]
    noisy[-1] = "search bit 0 ones 3 of 3"
    text = "\n".join(quiet + noisy)
    assert comparator_alone.found_code(text, "quiet") == 63
    assert comparator_alone.found_code(text) == 0
