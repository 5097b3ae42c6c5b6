"""Benches of channel 1 alone on a stand-in channel with a known trip point."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from kit_deck import MODELS, STDCELLS, run  # noqa: E402

STANDIN = ROOT / "tests/cases/standin_tdc_ch1.spice"
CASES = ["vdd_pos", "vdd_neg", "vss_pos", "vss_neg"]

# ch1_burst names each case in its figures, obuf_burst prints one name once a case
DECKS = {
    "ch1_burst": lambda case, tag: f"{case}_set_at_{tag}",
    "obuf_burst": lambda case, tag: f"set_at_{tag}",
}


def expand(path, overrides):
    """Inline every include, with the stand-in for channel 1's schematic."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = overrides.get(words[1], ROOT / words[1])
            if target.exists():
                lines.extend(expand(target, overrides))
            else:
                lines.append(f".include {target}")
        else:
            lines.append(line)
    return lines


def run_bench(tmp_path, trip, clamp=100.0, standin=STANDIN, bench="ch1_burst"):
    """Run a channel 1 deck with the stand-in and return its figures and log."""
    deck = expand(ROOT / f"benches/{bench}.sp", {"ip/tdc_ch1.spice": standin})
    header = [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        f".param vdd=3.3 vddl=1.2 trip1={trip} clamp={clamp}",
        f".include {STDCELLS}",
    ]
    # Supply the drawn cell that signoff would give each deck
    drawn = ROOT / "ip/tdc_obuf.spice" if bench == "obuf_burst" else standin
    header.append(f".include {drawn}")
    print(f"running {bench} with a stand-in trip point of {trip} V")
    return run(tmp_path, deck, header)


# A trip point 2% above 0.7 V, 2% below 1.3 V and 2% above 1.3 V each gives one known pair of bits,
# so a pin amplitude 2% off in the wrong direction flips a judged bit.
@pytest.mark.parametrize("bench", sorted(DECKS))
@pytest.mark.parametrize("trip, expected", [
    (0.7 * 1.02, (0, 1)), (1.3 * 0.98, (0, 1)), (1.3 * 1.02, (0, 0)), (0.7 * 0.98, (1, 1))])
def test_bench_judges_known_trip_point(tmp_path, bench, trip, expected):
    figures, log = run_bench(tmp_path, trip, bench=bench)
    name = DECKS[bench]
    for tag, level, bit in (("0p7", 0.7, expected[0]), ("1p3", 1.3, expected[1])):
        judged = [figures.get(name(case, tag), [None] * 4)[k if bench == "obuf_burst" else 0]
                  for k, case in enumerate(CASES)]
        assert judged == [bit] * 4, log[-2000:]
        for case in CASES:
            pin = figures[f"amplitude_{case}_{tag}_v"][0]
            assert pin == pytest.approx(level, rel=0.01)
    if bench == "obuf_burst":
        assert len(figures["set_at_0p7"]) == 4 and len(figures["set_at_1p3"]) == 4


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_unreachable_amplitude_prints_no_figure(tmp_path, bench):
    figures, log = run_bench(tmp_path, 1.0, clamp=1.0, bench=bench)
    assert "error: amplitude missed its target" in log
    assert figures.get(DECKS[bench]("vdd_pos", "0p7"), [None])[0] == 0, log[-2000:]
    assert not any(name.endswith("set_at_1p3") for name in figures)


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_missing_cell_prints_no_figure(tmp_path, bench):
    figures, log = run_bench(tmp_path, 1.0, standin=tmp_path / "missing.spice", bench=bench)
    assert not any(name.endswith(("set_at_0p7", "set_at_1p3")) for name in figures), log[-2000:]
