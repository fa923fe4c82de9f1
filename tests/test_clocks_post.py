"""Tests of the clocks bench's body phase gap."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clocks_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = clocks_post.PERIOD
VDD = 1.8
EDGE = 40e-12


def pulses(time, rise_at, fall_at, low, high, clocks):
    """Trapezoid pulses, one a clock, with 40 ps edges centred on the given delays."""
    points, values = [-1.0], [low]
    for clock in range(clocks):
        for instant, start, end in ((clock * PERIOD + rise_at, low, high), (clock * PERIOD + fall_at, high, low)):
            points += [instant - EDGE / 2, instant + EDGE / 2]
            values += [start, end]
    return np.interp(time, points, values)


def waves(clocks=8, off_at=2.05e-9, phi_b_rise=2.3e-9, phi_b_fall=4.07e-9, on_at=4.3e-9, step=5e-12):
    """A clean record: track while clk is high, each crossing at a known delay from the clock edges."""
    time = np.arange(0, clocks * PERIOD + 1e-9, step)
    inp = 1.0 + 0.2 * np.sin(2 * np.pi * 121e6 * time)
    overdrive = pulses(time, on_at - PERIOD, off_at, -0.5, 0.5, clocks + 1)
    vth = np.full_like(time, 0.6)
    return {
        "time": time,
        "v(clk)": pulses(time, 0.0, PERIOD / 2, 0.0, VDD, clocks + 1),
        "v(phi_t)": pulses(time, 0.2e-9, 2.04e-9, 0.0, VDD, clocks + 1),
        "v(phi_tb)": pulses(time, 0.18e-9, 2.06e-9, VDD, 0.0, clocks + 1),
        "v(phi_b)": pulses(time, phi_b_rise, phi_b_fall, 0.0, VDD, clocks),
        "v(inp)": inp, "v(holdp)": inp, "v(inn)": inp, "v(holdn)": inp,
        "v(xdut.xsamplerp_gate)": inp + vth + overdrive,
        "v(xdut.xsamplern_gate)": inp + vth + overdrive,
        "@m.xsensep.msky130_fd_pr__nfet_01v8[vth]": vth,
        "@m.xsensen.msky130_fd_pr__nfet_01v8[vth]": vth,
    }


def gaps(wave, count=6):
    return clocks_post.body_gaps(wave["time"], clocks_post.overdrive(wave, "p"), wave["v(phi_b)"], VDD,
                                 2 * PERIOD, count)


def write_raw(path, wave):
    names = list(wave)
    count = len(wave["time"])
    with open(path, "w") as handle:
        handle.write(f"Title: test\nPlotname: Transient Analysis\nFlags: real\n"
                     f"No. Variables: {len(names)}\nNo. Points: {count}\nVariables:\n")
        for index, name in enumerate(names):
            handle.write(f"\t{index}\t{name}\tvoltage\n")
        handle.write("Values:\n")
        for point in range(count):
            handle.write(f" {point}\t" + "\n\t".join(f"{wave[name][point]:.12e}" for name in names) + "\n")


def test_known_gaps():
    print("switch off 250 ps before phi_b rises, on 230 ps after it falls")
    before, after = gaps(waves())
    assert before == pytest.approx(np.full(6, 250e-12), abs=0.2e-12)
    assert after == pytest.approx(np.full(6, 230e-12), abs=0.2e-12)


def test_swapped_edges_give_negative_gaps():
    print("phi_b rising before the switch is off, and falling after it is on")
    before, _ = gaps(waves(off_at=2.4e-9))
    assert before.min() == pytest.approx(-100e-12, abs=0.2e-12)
    _, after = gaps(waves(phi_b_fall=4.4e-9, on_at=4.3e-9))
    assert after.min() == pytest.approx(-100e-12, abs=0.2e-12)


def test_least_gap_in_either_clock():
    print("one short gap in the first measured clock, then in the last")
    for clock in (2, 7):
        wave = waves()
        late = (wave["time"] > clock * PERIOD + 1.5e-9) & (wave["time"] < clock * PERIOD + 2.6e-9)
        shifted = waves(off_at=2.25e-9)
        wave["v(xdut.xsamplerp_gate)"] = np.where(late, shifted["v(xdut.xsamplerp_gate)"],
                                                  wave["v(xdut.xsamplerp_gate)"])
        before, _ = gaps(wave)
        assert before.min() == pytest.approx(50e-12, abs=0.2e-12)
        assert before.max() == pytest.approx(250e-12, abs=0.2e-12)


def test_missing_body_phase_fails():
    print("a record with one body phase fewer than expected")
    with pytest.raises(MeasureError):
        gaps(waves(), count=7)


def test_switch_that_never_turns_on_fails():
    print("a gate that never rises above threshold")
    wave = waves()
    wave["v(xdut.xsamplerp_gate)"] = wave["v(inp)"]
    with pytest.raises(MeasureError):
        gaps(wave)


def test_missing_threshold_fails():
    print("a raw file without the switch threshold")
    wave = waves()
    del wave["@m.xsensep.msky130_fd_pr__nfet_01v8[vth]"]
    with pytest.raises(MeasureError):
        clocks_post.overdrive(wave, "p")


def test_phase_delays():
    print("phase delays from both clock edges")
    wave = waves()
    delays = clocks_post.phase_edges(wave["time"], wave, VDD, 2 * PERIOD, 6)
    assert delays[("sampling", "phi_t")] == pytest.approx(np.full(6, 40e-12), abs=0.2e-12)
    assert delays[("sampling", "phi_tb")] == pytest.approx(np.full(6, 60e-12), abs=0.2e-12)
    assert delays[("sampling", "phi_b")] == pytest.approx(np.full(6, 300e-12), abs=0.2e-12)
    assert delays[("track", "phi_tb")] == pytest.approx(np.full(6, 180e-12), abs=0.2e-12)
    assert delays[("track", "phi_t")] == pytest.approx(np.full(6, 200e-12), abs=0.2e-12)


def test_main_reads_the_raw_file(tmp_path, monkeypatch, capsys):
    print("the whole post script on a written raw file, then with the file gone")
    monkeypatch.setattr(clocks_post, "CLOCKS", 6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_raw(tmp_path / "clocks.raw", waves(step=10e-12))
    clocks_post.main()
    assert "body_gap_ps = 230.00" in capsys.readouterr().out
    os.remove(tmp_path / "clocks.raw")
    with pytest.raises(MeasureError):
        clocks_post.main()
