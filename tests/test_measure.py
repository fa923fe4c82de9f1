"""Tests of the bench measurements."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import offset_post  # noqa: E402


def coherent_tone(spur_db, spur_bin=3, count=64, fundamental=31):
    """A coherent tone with one spur at a known level."""
    index = np.arange(count)
    tone = 0.4 * np.sin(2 * np.pi * fundamental * index / count)
    spur = 0.4 * 10 ** (-spur_db / 20) * np.cos(2 * np.pi * spur_bin * index / count + 0.3)
    return tone + spur


def test_sfdr_reads_a_known_spur():
    print("sfdr of a tone with a spur 61.5 dB down")
    assert measure.sfdr_db(coherent_tone(61.5), 31) == pytest.approx(61.5, abs=0.01)


def test_sfdr_takes_the_largest_spur_in_either_order():
    print("two spurs, larger one first and then last")
    index = np.arange(64)
    tone = np.sin(2 * np.pi * 31 * index / 64)
    low = 10 ** (-70 / 20) * np.sin(2 * np.pi * 5 * index / 64)
    high = 10 ** (-60 / 20) * np.sin(2 * np.pi * 29 * index / 64)
    assert measure.sfdr_db(tone + low + high, 31) == pytest.approx(60, abs=0.01)
    low = 10 ** (-70 / 20) * np.sin(2 * np.pi * 29 * index / 64)
    high = 10 ** (-60 / 20) * np.sin(2 * np.pi * 5 * index / 64)
    assert measure.sfdr_db(tone + low + high, 31) == pytest.approx(60, abs=0.01)


def test_sfdr_counts_the_nyquist_bin():
    print("spur at the Nyquist bin")
    index = np.arange(64)
    tone = np.sin(2 * np.pi * 31 * index / 64) + 10 ** (-50 / 20) * np.cos(np.pi * index)
    assert measure.sfdr_db(tone, 31) == pytest.approx(50, abs=0.01)


def test_sfdr_rejects_a_record_without_the_tone():
    print("noise with no tone must fail")
    rng = np.random.default_rng(1)
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(rng.normal(size=64) + 0.01 * np.sin(2 * np.pi * 31 * np.arange(64) / 64), 31)


def test_sample_at_reads_a_ramp_and_refuses_outside_points():
    print("interpolation of a ramp")
    time = np.linspace(0, 1e-9, 101)
    assert measure.sample_at(time, 2 * time / 1e-9, [0.25e-9])[0] == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.sample_at(time, time, [2e-9])


def test_mean_current_and_window_min():
    print("mean current from an integrating capacitor, and least value over a window")
    time = np.linspace(0, 10, 1001)
    signal = np.where(time < 5, 1.0, 3.0)
    charge = np.where(time < 5, time, 5 + 3 * (time - 5)) / 2.0
    assert measure.mean_current(time, charge, 2.0, 0, 10) == pytest.approx(2.0)
    assert measure.mean_current(time, charge, 2.0, 6, 10) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(time, charge, 2.0, 6, 11)
    assert measure.window_min(time, signal, 6, 10) == 3.0
    assert measure.window_min(time, signal, 0, 10) == 1.0


def test_first_rise_finds_the_rising_edge_not_the_falling_one():
    print("a falling edge first, then a rising one")
    time = np.array([0, 1, 2, 3, 4, 5.0])
    signal = np.array([1, 1, 0, 0, 1, 1.0])
    assert measure.first_rise(time, signal, 0.5) == pytest.approx(3.5)
    assert measure.first_rise(time, 1 - signal, 0.5) == pytest.approx(1.5)
    assert measure.first_rise(time, np.zeros(6), 0.5) is None


def test_count_pulses_counts_rising_edges_in_the_window():
    print("three pulses, two inside the window")
    time = np.arange(0, 12.0)
    signal = np.array([0, 1, 0, 0, 1, 0, 0, 1, 0, 0, 0, 0.0])
    assert measure.count_pulses(time, signal, 0.5, 0, 11) == 3
    assert measure.count_pulses(time, signal, 0.5, 3, 11) == 2


def test_load_wrdata_fails_on_missing_and_garbled_files(tmp_path):
    print("missing, short and garbled wrdata files")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(garbled, ["a", "b"])
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1\n1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(narrow, ["a", "b"])
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, wave = measure.load_wrdata(good, ["a", "b"])
    assert list(wave["b"]) == [2, 4]


def test_ramp_balance_sign_and_position():
    print("decision turns to 1 between -1.0 and -0.8 mV")
    levels = [-2e-3 + 0.2e-3 * index for index in range(21)]
    decisions = [level > -0.9e-3 for level in levels]
    assert offset_post.ramp_balance(levels, decisions) == pytest.approx(-0.9e-3)
    with pytest.raises(measure.MeasureError):
        offset_post.ramp_balance(levels, [True] * 21)
    with pytest.raises(measure.MeasureError):
        offset_post.ramp_balance(levels, [False] * 21)


def test_largest_spur_names_the_bin_and_level():
    print("spur at bin 29, 66 dB down")
    samples = coherent_tone(66.0, spur_bin=29)
    spur, level = measure.largest_spur(samples, 31)
    assert spur == 29
    assert level == pytest.approx(-66.0, abs=0.01)


def write_ascii_raw(path, names, rows):
    """A small ngspice ASCII raw file of one real plot."""
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_stress_finds_the_worst_pair_through_the_hierarchy(tmp_path):
    print("one nfet inside a subcircuit, gate-source 2.1 V at the second point")
    import stress
    netlist = tmp_path / "run.sp"
    netlist.write_text("deck\n.subckt cell a b c\nXM1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
                       "xtop n1 n2 n3 cell\n.end\n")
    raw = tmp_path / "run.raw"
    write_ascii_raw(raw, ["time", "n1", "n2", "n3", "vss"],
                    [[0, 0.0, 0.0, 0.0, 0.0], [1e-9, 0.5, 2.1, 0.0, 0.0], [2e-9, 1.9, 0.0, 0.0, 0.0]])
    wave = stress.read_raw(raw)
    subcircuits, top = stress.parse(stress.logical_lines(netlist))
    mos = list(stress.devices(subcircuits, top))
    assert [device[0] for device in mos] == ["xtop.xm1"]
    worst, where, _, _, _ = stress.worst_stress(wave, mos)
    assert worst == pytest.approx(2.1)
    assert where == "xtop.xm1 gs"


def test_stress_judges_gate_bulk_only_with_the_channel_off(tmp_path):
    print("gate 2.5 V above bulk with the channel on, then 2.0 V with it off")
    import stress
    mos = [("m1", "n", "d", "g", "s", "b")]
    on = {"time": np.array([0.0]), "d": np.array([1.0]), "g": np.array([2.5]),
          "s": np.array([1.0]), "b": np.array([0.0])}
    worst, where, _, _, _ = stress.worst_stress(on, mos)
    assert worst == pytest.approx(1.5)
    off = {"time": np.array([0.0]), "d": np.array([0.0]), "g": np.array([0.0]),
           "s": np.array([0.0]), "b": np.array([2.0])}
    worst, where, _, _, _ = stress.worst_stress(off, mos)
    assert worst == pytest.approx(2.0)
    assert where == "m1 gb off"


def test_read_raw_fails_on_a_missing_or_cut_file(tmp_path):
    print("missing and cut raw files")
    import stress
    with pytest.raises(measure.MeasureError):
        stress.read_raw(tmp_path / "absent.raw")
    cut = tmp_path / "cut.raw"
    write_ascii_raw(cut, ["time", "a"], [[0, 1.0], [1e-9, 2.0]])
    cut.write_text(cut.read_text().rsplit("\n", 3)[0])
    with pytest.raises(measure.MeasureError):
        stress.read_raw(cut)


def test_sndr_reads_a_known_harmonic_and_adds_powers():
    print("sndr of a tone with one spur 50 dB down, then two spurs 60 dB down")
    assert measure.sndr_db(coherent_tone(50.0), 31) == pytest.approx(50.0, abs=0.01)
    index = np.arange(64)
    tone = np.sin(2 * np.pi * 31 * index / 64)
    spurs = 10 ** (-60 / 20) * (np.sin(2 * np.pi * 29 * index / 64) + np.cos(2 * np.pi * 5 * index / 64))
    assert measure.sndr_db(tone + spurs, 31) == pytest.approx(60 - 10 * np.log10(2), abs=0.01)


def test_sndr_of_white_noise_ignores_dc():
    print("sndr of a tone in white noise 60 dB down, with a DC offset")
    rng = np.random.default_rng(7)
    index = np.arange(8192)
    tone = 0.3 + np.sin(2 * np.pi * 3967 * index / 8192)
    noise = rng.normal(scale=np.sqrt(0.5) * 1e-3, size=8192)
    assert measure.sndr_db(tone + noise, 3967) == pytest.approx(60.0, abs=0.2)


def test_sndr_rejects_a_record_without_the_tone():
    print("noise with no tone, and a bin out of range, must fail")
    rng = np.random.default_rng(3)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(rng.normal(size=64) + 0.01 * np.sin(2 * np.pi * 31 * np.arange(64) / 64), 31)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(coherent_tone(50.0), 40)


def dec_wave(changes, vdd=1.8, stop=40e-9):
    """dec on a 1 ps grid, flipping at each given instant with a 20 ps edge."""
    time = np.arange(0.0, stop, 1e-12)
    level = np.zeros_like(time)
    state = 0.0
    for instant in changes:
        state = vdd - state
        level = np.where(time >= instant, state, level)
    return time, level


def test_crossings_are_read_both_ways():
    print("dec rises at 3.0 ns and falls at 7.5 ns")
    time, dec = dec_wave([3.0e-9, 7.5e-9])
    found = measure.crossings(time, dec, 0.9, 0.0, 40e-9)
    assert found == pytest.approx([3.0e-9, 7.5e-9], abs=2e-12)
    assert measure.crossings(time, dec, 0.9, 4e-9, 40e-9) == pytest.approx([7.5e-9], abs=2e-12)


def test_decision_arrival_from_the_sampling_edge_in_either_order():
    print("decisions 1.40 and 0.70 ns after the falling edge, then the reverse")
    edges = [offset_post.FALLING_EDGE + clock * offset_post.PERIOD for clock in (1, 4)]
    for first, second in ((1.40e-9, 0.70e-9), (0.70e-9, 1.40e-9)):
        time, dec = dec_wave([edges[0] + first, edges[1] + second])
        latest, earliest = offset_post.decision_arrivals(time, dec, 1.8, 0.0, 40e-9)
        assert latest == pytest.approx(1.40e-9, abs=2e-12)
        assert earliest == pytest.approx(0.70e-9, abs=2e-12)


def test_decision_arrival_needs_a_decision():
    print("dec never moves in the search window")
    time, dec = dec_wave([30e-9])
    with pytest.raises(measure.MeasureError):
        offset_post.decision_arrivals(time, dec, 1.8, 0.0, 20e-9)


def test_pbias_kick_and_read_spread():
    print("pbias dips 12 mV after done and is 30 uV apart over the idle reads")
    time = np.arange(0.0, 300e-9, 10e-12)
    done_at = 274.5e-9
    pbias = np.full_like(time, 1.0)
    pbias[(time > done_at) & (time < done_at + 2e-9)] = 0.988
    reads = offset_post.read_instants(offset_post.OUTPUT_CLOCKS)
    pbias[time >= reads[-1] - 50e-12] = 1.00003
    kick, spread = offset_post.pbias_kick(time, pbias, done_at)
    assert kick == pytest.approx(0.01203, abs=1e-6)
    assert spread == pytest.approx(30e-6, abs=1e-7)
    with pytest.raises(measure.MeasureError):
        offset_post.pbias_kick(time, pbias, 400e-9)
