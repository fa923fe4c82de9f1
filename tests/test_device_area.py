"""Tests of the device area script."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import device_area  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "nephold_test.spice"
    path.write_text(text)
    return str(path)


def test_area_sums_mos_resistor_and_capacitor(tmp_path):
    print("a 2 x 0.5 MOS, a 0.35 x 10 resistor and a 5 x 4 capacitor")
    path = write(tmp_path, "* test block\n.subckt t a b\n"
                 "XM1 a b a a sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 $ note w=99\n"
                 "XR1 a b b sky130_fd_pr__res_high_po w=0.35\n+ l=10\n"
                 "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=4\n"
                 "Cwire_a a b 4f\n.ends\n")
    area, count = device_area.block_area(path)
    assert count == 3
    assert area == pytest.approx(1.0 + 3.5 + 20.0)


def test_device_without_length_fails(tmp_path):
    print("a MOS with no l must fail")
    path = write(tmp_path, "XM1 a b a a sky130_fd_pr__nfet_01v8 w=2\n")
    with pytest.raises(SystemExit):
        device_area.block_area(path)
