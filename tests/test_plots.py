"""Readers behind the datasheet plots."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_trip_points_pair_the_polarities_in_print_order():
    points = plots.trip_points(CASES / "trip_log.txt")
    assert points[0] == (1.0353, 1.0438)
    assert points[3] == (1.7914, 1.7899)
    assert points[1][0] > points[1][1]


def test_trip_points_fail_when_a_polarity_is_missing(tmp_path):
    lines = CASES.joinpath("trip_log.txt").read_text().splitlines()
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in lines if line != "ch3_v = 1.4733") + "\n")
    with pytest.raises(ValueError, match="ch3_v printed 1 times"):
        plots.trip_points(path)


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ch1_v = 1.0\nch2_v = 1.2\n")
    with pytest.raises(ValueError, match="ch3_v, ch4_v"):
        plots.trip_points(path)


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CASES.joinpath("trip_log.txt").read_text().replace("ch2_v = 1.2207", "ch2_v = nan?"))
    with pytest.raises(ValueError, match="ch2_v has no number"):
        plots.trip_points(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        plots.trip_points(tmp_path / "absent.log")


def test_waveform_columns_by_lower_case_name():
    wave = plots.read_waveform(CASES / "powerup_wave.txt")
    assert wave["time"] == [0.0, 5e-6, 1.1e-5]
    assert wave["v(vdd)"][2] == 3.3
    assert wave["v(xdut.por)"] == [1.2, 0.0, 0.0]


def test_ragged_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(CASES.joinpath("powerup_wave.txt").read_text() + " 1.2e-05 3.3 3.25\n")
    with pytest.raises(ValueError, match="line 5 has 3 fields"):
        plots.read_waveform(path)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vdd)\n")
    with pytest.raises(ValueError, match="no waveform"):
        plots.read_waveform(path)
