"""Tests of the output offset and comparator noise measurements."""
import os
import sys

import numpy as np
import pytest
from scipy import special

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import comparator_post  # noqa: E402
import measure  # noqa: E402
import offset_post  # noqa: E402


def test_output_offset_refers_the_idle_output_through_the_ramp_gain():
    print("outputs at gain 0.93 about an offset of +1.2 mV, then -0.7 mV")
    levels = [-6e-3 + 0.2e-3 * index for index in range(61)]
    for offset in (1.2e-3, -0.7e-3):
        ramp = [0.93 * (level + offset) for level in levels]
        idle = [0.93 * offset] * 3
        found, gain = offset_post.output_offset(idle, levels, ramp)
        assert found == pytest.approx(offset, abs=1e-9)
        assert gain == pytest.approx(0.93, abs=1e-9)


def test_output_offset_refuses_a_flat_or_inverted_ramp():
    print("a ramp that the outputs do not follow")
    levels = [-6e-3 + 0.2e-3 * index for index in range(61)]
    with pytest.raises(measure.MeasureError):
        offset_post.output_offset([0.0], levels, [0.0] * 61)
    with pytest.raises(measure.MeasureError):
        offset_post.output_offset([0.0], levels, [-0.93 * level for level in levels])
    with pytest.raises(measure.MeasureError):
        offset_post.output_offset([0.0], [1e-3, 1e-3], [0.0, 0.0])


def test_probit_fit_recovers_a_known_sigma_and_threshold():
    print("decision curve of sigma 520 uV about -80 uV")
    levels = np.array([-0.8e-3, -0.4e-3, 0.0, 0.4e-3, 0.8e-3])
    counts = np.full(5, 100000)
    ones = np.round(counts * special.ndtr((levels + 80e-6) / 520e-6))
    centre, sigma = comparator_post.probit_fit(levels, ones, counts)
    assert sigma == pytest.approx(520e-6, rel=0.01)
    assert centre == pytest.approx(-80e-6, abs=5e-6)


def test_probit_fit_refuses_stairs_that_miss_the_threshold():
    print("every stair above the threshold")
    levels = np.array([-0.8e-3, -0.4e-3, 0.0, 0.4e-3, 0.8e-3])
    counts = np.full(5, 50)
    with pytest.raises(measure.MeasureError):
        comparator_post.probit_fit(levels, np.array([40, 45, 50, 50, 50]), counts)


def test_read_scale_fails_on_missing_and_garbled_files(tmp_path):
    print("scale file missing, then without a gain")
    with pytest.raises(measure.MeasureError):
        comparator_post.read_scale(str(tmp_path / "absent.txt"))
    path = tmp_path / "comparator_scale.txt"
    path.write_text("mv_per_ua 0.33\nfollower_gain nan\n")
    with pytest.raises(measure.MeasureError):
        comparator_post.read_scale(str(path))
    path.write_text("follower_gain 0.93\nmv_per_ua 0.33\n")
    assert comparator_post.read_scale(str(path)) == (0.93, 0.33)


def test_sigma_error_matches_the_spread_of_repeated_fits():
    print("200 binomial draws of 48 decisions on five stairs, sigma 390 uV")
    levels = np.array([-0.8e-3, -0.4e-3, 0.0, 0.4e-3, 0.8e-3])
    counts = np.full(5, 48)
    truth = special.ndtr((levels - 30e-6) / 390e-6)
    generator = np.random.default_rng(7)
    fitted = [comparator_post.probit_fit(levels, generator.binomial(counts, truth), counts)[1]
              for _ in range(200)]
    error = comparator_post.sigma_error(levels, counts, 30e-6, 390e-6)
    assert np.std(fitted) == pytest.approx(error, rel=0.25)
    assert 0.05 < error / 390e-6 < 0.2


def test_sigma_error_halves_with_four_times_the_decisions():
    print("the same curve from 48 and 192 decisions a stair")
    levels = np.array([-0.8e-3, -0.4e-3, 0.0, 0.4e-3, 0.8e-3])
    few = comparator_post.sigma_error(levels, np.full(5, 48), 0.0, 390e-6)
    many = comparator_post.sigma_error(levels, np.full(5, 192), 0.0, 390e-6)
    assert few / many == pytest.approx(2.0, rel=1e-6)
