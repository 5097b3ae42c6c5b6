"""Power-up bench of the drawn rail on a stand-in IP with known trip points."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from kit_deck import expand, run, typical  # noqa: E402

STANDIN = ROOT / "tests/cases/standin_esd_tdc.spice"
DECK = ROOT / "benches/rail_powerup.sp"
VDD = 3.3



def run_deck(tmp_path, trips, standin=STANDIN):
    """Run the deck with the stand-in in place of the IP and return its figures and log."""
    deck = expand(DECK, {"ip/esd_tdc.spice": standin})
    header = typical([f".param vdd={VDD} vddl=1.2 clamp=100",
                      ".param " + " ".join(f"trip{k + 1}={value}" for k, value in enumerate(trips))])
    print(f"running rail_powerup on the stand-in with trip points {trips}")
    return run(tmp_path, deck, header)


# The stand-in's lag is 1 ms, so the 3.3 V ramp sets every channel whose trip point lies below it.
@pytest.mark.parametrize("trips, code", [
    ([10.0, 10.0, 10.0, 10.0], 0),
    ([1.0, 10.0, 1.0, 10.0], 5),
    ([10.0, 1.0, 10.0, 1.0], 10),
    ([10.0, 10.0, 10.0, 3.0], 8),
])
def test_code_weighs_each_set_channel(tmp_path, trips, code):
    figures, log = run_deck(tmp_path, trips)
    assert figures.get("code") == [code], log[-2000:]

    # The stand-in sets no short steps of its own, so the 5 ns limit samples the ripple at
    # about two points a cycle and the figure reads 0.14 of its 0.2 V.
    assert 0.1 < figures["ripple_pp_v"][0] <= 0.2

    # The stand-in's vddf lags by 1 ms: 5 us of ramp at half and 10 us at full supply
    assert figures["vddf_end_v"][0] == pytest.approx(VDD * 15e-6 / 1e-3, rel=0.1)


def test_trip_above_the_ramp_stays_clear(tmp_path):
    figures, log = run_deck(tmp_path, [3.6, 10.0, 10.0, 10.0])
    assert figures.get("code") == [0], log[-2000:]


def test_missing_ip_prints_no_code(tmp_path):
    figures, log = run_deck(tmp_path, [1.0] * 4, standin=tmp_path / "missing.spice")
    assert "code" not in figures, log[-2000:]
