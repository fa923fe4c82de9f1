"""Tests of the phase order record's margins."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import phase_order  # noqa: E402
from measure import MeasureError  # noqa: E402


def delays(track_phi_t):
    """Phase delays in seconds, two clocks each, with phi_t's rise at the track edge given."""
    values = {("sampling", "phi_t"): 150e-12, ("sampling", "phi_tb"): 180e-12, ("sampling", "phi_b"): 600e-12,
              ("track", "phi_b"): 50e-12, ("track", "phi_tb"): 200e-12, ("track", "phi_t"): track_phi_t}
    return {key: np.array([value, value + 1e-12]) for key, value in values.items()}


def test_margins_and_order():
    print("phi_tb 30 ps after phi_t at the sampling edge, phi_t 10 ps after phi_tb at the track edge")
    text, failures = phase_order.row("tt", delays(210e-12), 300e-12, 250e-12)
    assert "| 30.0 | 10.0 | 300.0 | 250.0 |" in text
    assert "phi_t < phi_tb < phi_b; phi_b < phi_tb < phi_t" in text
    assert failures == []


def test_swapped_track_edge_is_a_failure():
    print("phi_t rising 5 ps before phi_tb falls")
    text, failures = phase_order.row("sf", delays(195e-12), 300e-12, 250e-12)
    assert "phi_b < phi_t < phi_tb" in text
    assert len(failures) == 1 and "-5.0 ps" in failures[0]


def test_negative_body_gap_is_a_failure():
    print("switch turning on 20 ps before phi_b falls")
    _, failures = phase_order.row("fs", delays(210e-12), 300e-12, -20e-12)
    assert len(failures) == 1 and "-20.0 ps" in failures[0]


def test_missing_run_fails(tmp_path):
    print("a run folder without its raw file")
    with pytest.raises(MeasureError):
        phase_order.measure(str(tmp_path), 1.8)


def test_corner_names():
    assert phase_order.corner_name("sf", 1.71, 0) == "sf_1v71_0c"
