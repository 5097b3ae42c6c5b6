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


@pytest.fixture
def shape_table(tmp_path):
    """A model shape table with known values: channel 1 rises 10 mV a point against frequency and
    falls 10 mV a point against decay, and channels 2 to 4 sit 0.2, 0.45 and 0.75 V above it."""
    rows = ["shape,x,ch1_v,ch2_v,ch3_v,ch4_v"]
    for key, shapes in plots.MODEL_SHAPES.items():
        for n, (x, _, _) in enumerate(shapes):
            v = 1.0 + (0.01 * n if key == "frequency" else -0.01 * n)
            rows.append(f"{key},{x},{v:.5f},{v + 0.2:.5f},{v + 0.45:.5f},{v + 0.75:.5f}")
    path = tmp_path / "model_shape.csv"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_model_shape_curves_by_channel_and_sorted(shape_table):
    curves = plots.read_model_shape(shape_table)
    assert set(curves) == {"frequency", "decay"}
    assert curves["frequency"][0][0] == (125.0, 1.0)
    assert curves["frequency"][0][-1] == (500.0, 1.08)
    assert curves["decay"][3][0] == (8.0, 1.75)
    assert curves["decay"][0][-1] == (50.0, 0.92)


def test_model_shape_with_a_missing_point_fails(shape_table, tmp_path):
    lines = shape_table.read_text().splitlines()
    path = tmp_path / "shape.csv"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="decay does not have 9 points"):
        plots.read_model_shape(path)


def test_model_shape_garbled_fails(shape_table, tmp_path):
    path = tmp_path / "shape.csv"
    path.write_text(shape_table.read_text().replace("1.02000", "1.02x", 1))
    with pytest.raises(ValueError, match="line 4 has no number"):
        plots.read_model_shape(path)
    path.write_text("x,y\n1,2\n")
    with pytest.raises(ValueError, match="not a model shape table"):
        plots.read_model_shape(path)


def test_transfer_counts_set_bits_and_sorts_by_peak():
    curves = plots.read_transfer(CASES / "transfer_small.csv")
    assert curves["pos"] == [(0.9, 0), (1.1, 1), (1.3, 2)]
    assert curves["neg"] == [(1.09, 0), (1.99, 4)]


def test_transfer_garbled_or_empty_fails(tmp_path):
    path = tmp_path / "transfer.csv"
    path.write_text(CASES.joinpath("transfer_small.csv").read_text().replace("pos,1.100", "up,1.100"))
    with pytest.raises(ValueError, match="line 4 is unreadable"):
        plots.read_transfer(path)
    path.write_text(CASES.joinpath("transfer_small.csv").read_text().replace(",1,1,0,0", ",1,2,0,0"))
    with pytest.raises(ValueError, match="line 3 is unreadable"):
        plots.read_transfer(path)
    path.write_text("polarity,amplitude_v,peak_v,code,ch1,ch2,ch3,ch4\n")
    with pytest.raises(ValueError, match="no points"):
        plots.read_transfer(path)
