"""Tests of the datasheet plots' readers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots  # noqa: E402


def make_run(tmp_path, values, transfer_codes):
    spec = tmp_path / "spec"
    (spec / "trim" / "tt").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    lines = [f"transfer code {code} balance {30 - code:.3f} mV" for code in transfer_codes]
    (spec / "trim" / "tt" / "run.log").write_text("\n".join(["ngspice log"] + lines) + "\n")
    return str(tmp_path)


def test_values_keep_corner_and_sample_order(tmp_path):
    print("samples 2 and 1 at tt, in that order, and one nominal row")
    run = make_run(tmp_path, "offset_typical,tt sample 2,0.9,mV,schematic\n"
                   "offset_typical,tt sample 1,0.3,mV,schematic\n"
                   "sfdr,ss_hot,75.2,dB,schematic\n", range(64))
    values = datasheet_plots.read_values(run)
    assert datasheet_plots.pick(values, "offset_typical", "tt") == [0.3, 0.9]
    assert datasheet_plots.pick(values, "sfdr", "ss_hot") == [75.2]
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.pick(values, "sfdr", "tt")


def test_transfer_reads_every_code(tmp_path):
    print("64 codes read back in order")
    run = make_run(tmp_path, "sfdr,tt,73.6,dB,schematic\n", reversed(range(64)))
    transfer = datasheet_plots.read_transfer(run, "tt")
    assert transfer[0] == pytest.approx(30.0)
    assert transfer[63] == pytest.approx(-33.0)


def test_transfer_with_a_missing_code_fails(tmp_path):
    print("code 40 missing must fail")
    run = make_run(tmp_path, "sfdr,tt,73.6,dB,schematic\n", [code for code in range(64) if code != 40])
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_transfer(run, "tt")


def test_missing_values_fail(tmp_path):
    print("a run folder without values.csv must fail")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_values(str(tmp_path))
