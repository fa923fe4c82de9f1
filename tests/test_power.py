"""Tests of the power measurement on narrow supply spikes."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402

STEADY = 1e-3
SPIKE_CHARGE = 100e-3 * 6e-12
SPIKE_PERIOD = 2.13e-9
TRUE_MEAN = STEADY + SPIKE_CHARGE / SPIKE_PERIOD


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    """Run the spike case through ngspice on the 10 ps output grid of the sfdr bench."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("spike")
    os.makedirs(folder / "tests" / "cases")
    os.makedirs(folder / "benches")
    shutil.copy(os.path.join(HERE, "cases", "supply_spike.sp"), folder / "tests" / "cases")
    shutil.copy(os.path.join(HERE, "..", "benches", "charge.inc"), folder / "benches")
    work = folder / "tests" / "cases"
    print("running the spike case in ngspice")
    result = subprocess.run(["ngspice", "-b", "supply_spike.sp"], cwd=work,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.load_wrdata(str(work / "supply_spike.txt"), ["charge", "supply"])


def test_charge_gives_the_true_mean_current(record):
    time, wave = record
    start, stop = 4 * SPIKE_PERIOD, 19 * SPIKE_PERIOD
    mean = measure.mean_current(time, wave["charge"], 1e-9, start, stop)
    print(f"charge-based mean {mean * 1e3:.4f} mA against {TRUE_MEAN * 1e3:.4f} mA")
    assert mean == pytest.approx(TRUE_MEAN, rel=0.005)


def test_resampled_current_misreads_the_spikes(record):
    time, wave = record
    start, stop = 4 * SPIKE_PERIOD, 19 * SPIKE_PERIOD
    grid = np.linspace(start, stop, 20001)
    resampled = -float(np.mean(np.interp(grid, time, wave["supply"])))
    print(f"resampled mean {resampled * 1e3:.4f} mA against {TRUE_MEAN * 1e3:.4f} mA")
    assert abs(resampled / TRUE_MEAN - 1) > 0.02
