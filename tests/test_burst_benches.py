"""Burst and trip benches on a stand-in IP with known trip points."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import vds_probes  # noqa: E402
from kit_deck import MODELS, STDCELLS, run  # noqa: E402

STANDIN = ROOT / "tests/cases/standin_esd_tdc.spice"
NOMINAL = [1.0, 1.2, 1.45, 1.75]
VDD = 3.3


def expand(path, overrides):
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.extend(expand(overrides.get(words[1], ROOT / words[1]), overrides))
        else:
            lines.append(line)
    return lines


def run_deck(deck, tmp_path, trips, clamp=100.0):
    """Run a project deck on the stand-in and return its figures as {name: [values]}."""
    probes = [tmp_path / "vds_save.inc", tmp_path / "vds_peak.inc"]
    vds_probes.main(["--root", str(ROOT), "--cells", str(STANDIN.relative_to(ROOT)),
                     "--save", str(probes[0]), "--peak", str(probes[1])])
    overrides = {"ip/esd_tdc.spice": STANDIN,
                 "build/benches/vds_save.inc": probes[0],
                 "build/benches/vds_peak.inc": probes[1]}
    body = expand(ROOT / deck, overrides)
    header = [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        f".param vdd={VDD} vddl=1.2 clamp={clamp}",
        ".param " + " ".join(f"trip{k + 1}={value}" for k, value in enumerate(trips)),
        f".include {STDCELLS}",
    ]
    print(f"running {deck} on the stand-in")
    return run(tmp_path, body, header)


def test_trip_reports_known_trip_points(tmp_path):
    trips = [1.1 * value for value in NOMINAL]
    figures, log = run_deck("benches/trip.sp", tmp_path, trips)
    for k, expected in enumerate(trips, 1):
        values = figures.get(f"ch{k}_v")
        assert values is not None and len(values) == 2, log[-2000:]
        for value in values:
            assert value == pytest.approx(expected, rel=0.01)


def test_trip_outside_bracket_prints_no_figure(tmp_path):
    trips = NOMINAL[:3] + [2.0 * NOMINAL[3]]
    figures, log = run_deck("benches/trip.sp", tmp_path, trips)
    assert "error: channel 4 trip point is outside the bracket" in log
    assert "ch4_v" not in figures


# Half the stand-in trip points sit 2% above 0.7 times nominal and half 2% below 1.3 times
# nominal, so a pin amplitude 2% off in either direction flips one judged bit.
EDGES = [0.7 * 1.02, 1.3 * 0.98, 0.7 * 1.02, 1.3 * 0.98]


@pytest.mark.parametrize("bench, rises_first", [
    ("burst_vdd_pos", True), ("burst_vdd_neg", False),
    ("burst_vss_pos", False), ("burst_vss_neg", True)])
def test_burst_judges_known_edges(tmp_path, bench, rises_first):
    trips = [edge * value for edge, value in zip(EDGES, NOMINAL)]
    figures, log = run_deck(f"benches/{bench}.sp", tmp_path, trips)
    assert figures.get("set_at_0p7") == [0, 0, 0, 0], log[-2000:]
    assert figures.get("set_at_1p3") == [1, 1, 1, 1], log[-2000:]

    # Check every pin amplitude and the source that reached it
    # A burst that dips first needs about 10% more source for the same rise.
    low, high = (1.0, 1.1) if rises_first else (1.1, 1.25)
    for tag, level in (("0p7", 0.7), ("1p3", 1.3)):
        for k, nominal in enumerate(NOMINAL, 1):
            pin = figures[f"amplitude_{tag}_ch{k}_v"][0]
            source = figures[f"source_{tag}_ch{k}_v"][0]
            assert pin == pytest.approx(level * nominal, rel=0.01)
            assert low < abs(source) / pin < high

    # Check the drain-source peaks at 2.275 V
    full = figures["vds_xmfull_v"][0]
    assert full == pytest.approx(VDD + 2.275, rel=0.01)
    assert figures["vds_xmhalf_v"][0] == pytest.approx(full / 2, rel=0.01)
    assert figures["vds_peak_v"] == [full]


def test_burst_unreachable_amplitude_prints_no_figure(tmp_path):
    trips = [edge * value for edge, value in zip(EDGES, NOMINAL)]
    figures, log = run_deck("benches/burst_vdd_pos.sp", tmp_path, trips, clamp=1.6)
    assert figures.get("set_at_0p7") == [0, 0, 0, 0], log[-2000:]
    assert "error: amplitude missed its target" in log
    assert "set_at_1p3" not in figures
    assert "vds_peak_v" not in figures
