"""Bench of the drawn channel 1 on a stand-in channel with a known trip point."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from kit_deck import MODELS, STDCELLS, run  # noqa: E402

STANDIN = ROOT / "tests/cases/standin_tdc_ch1.spice"
CASES = ["vdd_pos", "vdd_neg", "vss_pos", "vss_neg"]


def run_bench(tmp_path, trip, clamp=100.0, standin=STANDIN):
    """Run benches/ch1_burst.sp with the stand-in and return its figures and log."""
    deck = (ROOT / "benches/ch1_burst.sp").read_text().splitlines()
    deck = [line.replace(".include ip/", f".include {ROOT}/ip/") for line in deck]
    header = [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        f".param vdd=3.3 vddl=1.2 trip1={trip} clamp={clamp}",
        f".include {STDCELLS}",
        f".include {standin}",
    ]
    print(f"running ch1_burst with a stand-in trip point of {trip} V")
    return run(tmp_path, deck, header)


# A trip point 2% above 0.7 V, 2% below 1.3 V and 2% above 1.3 V each gives one known pair of bits,
# so a pin amplitude 2% off in the wrong direction flips a judged bit.
@pytest.mark.parametrize("trip, expected", [
    (0.7 * 1.02, (0, 1)), (1.3 * 0.98, (0, 1)), (1.3 * 1.02, (0, 0)), (0.7 * 0.98, (1, 1))])
def test_bench_judges_known_trip_point(tmp_path, trip, expected):
    figures, log = run_bench(tmp_path, trip)
    for case in CASES:
        for tag, level, bit in (("0p7", 0.7, expected[0]), ("1p3", 1.3, expected[1])):
            assert figures.get(f"{case}_set_at_{tag}") == [bit], log[-2000:]
            pin = figures[f"amplitude_{case}_{tag}_v"][0]
            assert pin == pytest.approx(level, rel=0.01)


def test_unreachable_amplitude_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, 1.0, clamp=1.0)
    assert "error: amplitude missed its target" in log
    assert figures.get("vdd_pos_set_at_0p7") == [0], log[-2000:]
    assert not any(name.endswith("_set_at_1p3") for name in figures)


def test_missing_cell_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, 1.0, standin=tmp_path / "missing.spice")
    assert not any(name.endswith(("_set_at_0p7", "_set_at_1p3")) for name in figures), log[-2000:]
