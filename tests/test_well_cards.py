"""Tests of the derived well-diode cards."""
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import well_cards  # noqa: E402

LIBRARY = f"{well_cards.PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
FEED_V = 0.48


def kit_text():
    with open(well_cards.KIT_FILE) as handle:
        return handle.read()


def run_feeds(folder, card_file):
    """Reverse current of a 390 um2 pw2dn of each card fed from 0.48 V, out of the well into the feed."""
    deck = f"""well diode feed
.lib {LIBRARY} tt
.include {card_file}
vsupply vdd 0 1.8
vkit10k feedkit10k 0 {FEED_V}
rkit10k feedkit10k kit10k 10k
xkit10k kit10k vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=390 perim=86
vnew10k feednew10k 0 {FEED_V}
rnew10k feednew10k new10k 10k
xnew10k new10k vdd nephold_diode_pw2dn area=390 perim=86
vnew150k feednew150k 0 {FEED_V}
rnew150k feednew150k new150k 150k
xnew150k new150k vdd nephold_diode_pw2dn area=390 perim=86
.control
set num_threads=1
op
let kit10k = i(vkit10k)
let new10k = i(vnew10k)
let new150k = i(vnew150k)
print kit10k new10k new150k
.endc
.end
"""
    path = os.path.join(folder, "feed.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                            cwd=folder, timeout=300)
    currents = dict(re.findall(r"^(kit10k|new10k|new150k) = (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or len(currents) != 3:
        raise AssertionError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {name: float(value) for name, value in currents.items()}


def test_derived_card_changes_rs_and_names_alone():
    print("derived pw2dn and ps2dn against the kit's text")
    text = kit_text()
    for card in well_cards.CARDS:
        kit = well_cards.kit_card(text, card)
        derived = well_cards.derive(kit, card)
        changed = [(old, new) for old, new in zip(kit.splitlines(), derived.splitlines()) if old != new]
        assert len(kit.splitlines()) == len(derived.splitlines())
        assert ("+ rs = {900*1e-12}", "+ rs = 900") in changed
        for old, new in changed:
            assert "rs =" in old or well_cards.PREFIX + card in old or "diodeint" in old, (old, new)


def test_garbled_kit_card_fails():
    print("a card without the kit's rs line, and a missing card")
    kit = well_cards.kit_card(kit_text(), "pw2dn")
    with pytest.raises(SystemExit):
        well_cards.derive(kit.replace("rs = {900*1e-12}", "rs = 1"), "pw2dn")
    with pytest.raises(SystemExit):
        well_cards.kit_card("* no diodes here\n", "pw2dn")


def test_kit_card_leaks_microamps_and_derived_card_picoamps(tmp_path):
    print("operating points of both cards, reverse biased through a resistor")
    well_cards.main(str(tmp_path))
    currents = run_feeds(str(tmp_path), tmp_path / "nephold_diode_pw2dn.spice")

    # the kit's card draws false microamps through 10 kohm
    print(f"kit card through 10 kohm: {currents['kit10k'] * 1e6:.2f} uA")
    assert abs(currents["kit10k"]) > 1e-6

    # the derived card leaks its junction's picoamps through either resistor
    for name in ("new10k", "new150k"):
        print(f"derived card, {name}: {currents[name] * 1e12:.3f} pA")
        assert 0.1e-12 < currents[name] < 10e-12
