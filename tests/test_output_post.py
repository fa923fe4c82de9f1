"""Tests of the output stage bench's sink headroom."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import output_post  # noqa: E402


def outputs(low_p, low_n):
    """Two outputs swinging down to known lows, with a deeper dip before settling."""
    time = np.linspace(0, 50e-9, 5001)
    phase = 2 * np.pi * 121e6 * time
    outp = low_p + 0.2 * (1 - np.cos(phase))
    outn = low_n + 0.2 * (1 + np.cos(phase))
    outp[time < 5e-9] -= 0.1
    return time, outp, outn


def test_headroom_takes_the_lower_output_in_either_order():
    print("lows of 0.23 and 0.25 V, each on either side")
    time, outp, outn = outputs(0.23, 0.25)
    assert output_post.sink_headroom(time, [outp, outn]) == pytest.approx(0.23, abs=1e-4)
    time, outp, outn = outputs(0.25, 0.23)
    assert output_post.sink_headroom(time, [outp, outn]) == pytest.approx(0.23, abs=1e-4)


def test_headroom_ignores_the_settling_dip():
    print("a dip of 0.1 V before settling must not count")
    time, outp, outn = outputs(0.23, 0.25)
    assert output_post.sink_headroom(time, [outp, outn]) > 0.2


def test_short_record_and_garbled_file_fail(tmp_path):
    print("a record shorter than the settling time, then a garbled file")
    time, outp, outn = outputs(0.23, 0.25)
    inside = time < 10e-9
    with pytest.raises(measure.MeasureError):
        output_post.sink_headroom(time[inside], [outp[inside], outn[inside]])
    path = tmp_path / "output.txt"
    path.write_text("0 0.3 0\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(path), ["outp", "outn"])
