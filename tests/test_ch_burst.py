"""Burst benches of each drawn channel and of the drawn buffer on a stand-in channel with a known trip point."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from kit_deck import expand, run, typical  # noqa: E402

STANDIN = ROOT / "tests/cases/standin_tdc_ch1.spice"
CASES = ["vdd_pos", "vdd_neg", "vss_pos", "vss_neg"]
NOMINAL = {1: 1.0, 2: 1.2, 3: 1.45, 4: 1.75}



def header_lines(trip, clamp):
    return typical([f".param vdd=3.3 vddl=1.2 trip1={trip} clamp={clamp}"])


def run_bench(tmp_path, channel, trip, clamp=100.0, standin=STANDIN):
    """Run benches/chN_burst.sp with the stand-in named as channel N; return its figures and log."""
    deck = expand(ROOT / f"benches/ch{channel}_burst.sp")
    cell = tmp_path / "standin.spice"
    if standin.exists():
        cell.write_text(standin.read_text().replace("tdc_ch1", f"tdc_ch{channel}"))
    header = header_lines(trip, clamp) + [f".include {cell}"]
    print(f"running ch{channel}_burst with a stand-in trip point of {trip:.4f} V")
    return run(tmp_path, deck, header)


def run_obuf(tmp_path, trip, clamp=100.0, standin=STANDIN):
    """Run benches/obuf_burst.sp with the stand-in as channel 1 and the buffer's schematic as the drawn cell."""
    deck = expand(ROOT / "benches/obuf_burst.sp", {"ip/tdc_ch1.spice": standin})
    header = header_lines(trip, clamp) + [f".include {ROOT / 'ip/tdc_obuf.spice'}"]
    print(f"running obuf_burst with a stand-in trip point of {trip:.4f} V")
    return run(tmp_path, deck, header)


# A trip point 2% above 0.7 times nominal, 2% below 1.3 times and 2% above 1.3 times each gives
# one known pair of bits, so a pin amplitude 2% off in the wrong direction flips a judged bit.
@pytest.mark.parametrize("channel", [1, 2, 3, 4])
@pytest.mark.parametrize("factor, expected", [
    (0.7 * 1.02, (0, 1)), (1.3 * 0.98, (0, 1)), (1.3 * 1.02, (0, 0)), (0.7 * 0.98, (1, 1))])
def test_bench_judges_known_trip_point(tmp_path, channel, factor, expected):
    nominal = NOMINAL[channel]
    figures, log = run_bench(tmp_path, channel, factor * nominal)
    for case in CASES:
        for tag, level, bit in (("0p7", 0.7, expected[0]), ("1p3", 1.3, expected[1])):
            assert figures.get(f"{case}_set_at_{tag}") == [bit], log[-2000:]
            pin = figures[f"amplitude_{case}_{tag}_v"][0]
            assert pin == pytest.approx(level * nominal, rel=0.01)


@pytest.mark.parametrize("channel", [1, 4])
def test_unreachable_amplitude_prints_no_figure(tmp_path, channel):
    nominal = NOMINAL[channel]
    figures, log = run_bench(tmp_path, channel, nominal, clamp=nominal)
    assert "error: amplitude missed its target" in log
    assert figures.get("vdd_pos_set_at_0p7") == [0], log[-2000:]
    assert not any(name.endswith("_set_at_1p3") for name in figures)


@pytest.mark.parametrize("channel", [1, 3])
def test_missing_cell_prints_no_figure(tmp_path, channel):
    figures, log = run_bench(tmp_path, channel, NOMINAL[channel], standin=tmp_path / "missing.spice")
    assert not any(name.endswith(("_set_at_0p7", "_set_at_1p3")) for name in figures), log[-2000:]


# obuf_burst prints one name once a case, in the order vdd_pos, vdd_neg, vss_pos, vss_neg
@pytest.mark.parametrize("factor, expected", [
    (0.7 * 1.02, (0, 1)), (1.3 * 0.98, (0, 1)), (1.3 * 1.02, (0, 0)), (0.7 * 0.98, (1, 1))])
def test_buffer_bench_judges_known_trip_point(tmp_path, factor, expected):
    figures, log = run_obuf(tmp_path, factor)
    for tag, level, bit in (("0p7", 0.7, expected[0]), ("1p3", 1.3, expected[1])):
        assert figures.get(f"set_at_{tag}") == [bit] * 4, log[-2000:]
        for case in CASES:
            assert figures[f"amplitude_{case}_{tag}_v"][0] == pytest.approx(level, rel=0.01)
    assert not any(name.startswith(tuple(CASES)) and "_set_at_" in name for name in figures)


def test_buffer_bench_unreachable_amplitude_prints_no_figure(tmp_path):
    figures, log = run_obuf(tmp_path, 1.0, clamp=1.0)
    assert "error: amplitude missed its target" in log
    assert figures.get("set_at_0p7") == [0] * 4, log[-2000:]
    assert "set_at_1p3" not in figures


def test_buffer_bench_missing_channel_prints_no_figure(tmp_path):
    figures, log = run_obuf(tmp_path, 1.0, standin=tmp_path / "missing.spice")
    assert not any(name.endswith(("set_at_0p7", "set_at_1p3")) for name in figures), log[-2000:]
