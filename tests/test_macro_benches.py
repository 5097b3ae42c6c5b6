"""Power-up and arming benches of the drawn macro on a stand-in IP with known trip points."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from kit_deck import expand, run, typical  # noqa: E402
from progress import report  # noqa: E402

STANDIN = ROOT / "tests/cases/standin_esd_tdc.spice"
VDD = 3.3


def run_deck(pytestconfig, tmp_path, bench, trips, standin=STANDIN):
    """Run a macro deck with the stand-in supplied as signoff supplies the macro."""
    deck = expand(ROOT / "benches" / f"{bench}.sp")
    assert not any("esd_tdc.spice" in line for line in deck), "the deck must not include the IP itself"
    header = typical([f".param vdd={VDD} vddl=1.2 clamp=100",
                      ".param " + " ".join(f"trip{k + 1}={value}" for k, value in enumerate(trips)),
                      f".include {standin}"])
    report(pytestconfig, f"  {bench} on the stand-in with trip points {trips}")
    return run(tmp_path, deck, header)


# The stand-in's lag is 1 ms, so the 3.3 V ramp sets every channel whose trip point lies below it.
@pytest.mark.parametrize("trips, code", [
    ([10.0, 10.0, 10.0, 10.0], 0),
    ([1.0, 10.0, 10.0, 10.0], 1),
    ([10.0, 10.0, 1.0, 1.0], 12),
])
def test_powerup_code_weighs_each_set_channel(pytestconfig, tmp_path, trips, code):
    figures, log = run_deck(pytestconfig, tmp_path, "macro_powerup", trips)
    assert figures.get("code") == [code], log[-2000:]
    assert 0.1 < figures["ripple_pp_v"][0] <= 0.2


# The stand-in ignores clear, so channel 1 sets when the 1.3 V burst passes its trip point.
@pytest.mark.parametrize("trip, expected", [(1.0, 1), (1.6, 0)])
def test_arming_sets_channel_1_above_its_trip(pytestconfig, tmp_path, trip, expected):
    figures, log = run_deck(pytestconfig, tmp_path, "macro_arming", [trip, 10.0, 10.0, 10.0])
    assert figures.get("ch1_set") == [expected], log[-2000:]
    assert figures["cleared_before_burst"] == [1]
    assert figures["amplitude_v"][0] == pytest.approx(1.3, rel=0.01)


@pytest.mark.parametrize("bench, figure", [("macro_powerup", "code"), ("macro_arming", "ch1_set")])
def test_missing_ip_prints_no_figure(pytestconfig, tmp_path, bench, figure):
    figures, log = run_deck(pytestconfig, tmp_path, bench, [1.0] * 4, standin=tmp_path / "missing.spice")
    assert figure not in figures, log[-2000:]
