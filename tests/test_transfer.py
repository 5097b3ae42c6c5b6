"""Transfer check of the model against the transistors on typed logs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import transfer  # noqa: E402
from progress import report  # noqa: E402

TRIPS = {(tag, k + 1): value for tag in ("pos", "neg")
         for k, value in enumerate([1.036, 1.222, 1.475, 1.786])}


def test_check_deck_codes_and_amplitudes():
    figures = transfer.read_figures((CASES / "transfer_check.log").read_text(), "transfer_check.log")
    points = transfer.check_points(figures, "transfer_check.log")
    assert points[("pos", 2)] == (1.09853, [1, 0, 0, 0])
    assert points[("neg", 3)] == (1.59612, [1, 1, 1, 0])
    assert points[("neg", 4)][1] == [1, 1, 1, 1]
    assert len(points) == 8


@pytest.mark.parametrize("edit, message", [
    (("code_neg_3 = 7", ""), "no amplitude or code of copy 3, neg"),
    (("code_pos_2 = 1", "code_pos_2 = 16"), "not a 4-bit code"),
    (("code_pos_2 = 1", "code_pos_2 = 1.5"), "not a 4-bit code"),
    (("code_pos_2 = 1", "code_pos_2 = 1x"), "not a number"),
    (("code_pos_1 = 0", "code_pos_1 = 0\ncode_pos_1 = 1"), "printed twice"),
    (("code_pos_1 = 0", "error: a code output of copy 1 is between logic levels"), "reported an error"),
])
def test_garbled_check_log_fails(edit, message):
    text = (CASES / "transfer_check.log").read_text().replace(*edit)
    with pytest.raises(transfer.TransferError, match=message):
        transfer.check_points(transfer.read_figures(text, "case"), "case")


def test_model_points_put_channel_1_first():
    points = transfer.read_points((CASES / "transfer_points.log").read_text(), "transfer_points.log")
    assert points[1] == (1, 1.1, 1.099975, [1, 0, 0, 0])
    assert points[2] == (-1, 1.6, 1.59999, [1, 1, 1, 0])


@pytest.mark.parametrize("line, message", [
    ("point 1 0.9 0.9 000", "unreadable"),
    ("point 2 0.9 0.9 0000", "unreadable"),
    ("point 1 0.9.1 0.9 0000", "not a number"),
    ("error: unreadable line in points.txt", "error"),
])
def test_garbled_model_points_fail(line, message):
    with pytest.raises(transfer.TransferError, match=message):
        transfer.read_points(f"point 1 0.9 0.9 0000\n{line}\n", "case")


def test_equal_codes_pass():
    transistor = {("pos", 1): (1.6, [1, 1, 1, 0])}
    rows, misses = transfer.compare(transistor, {("pos", 1): [1, 1, 1, 0]}, TRIPS)
    assert misses == 0
    assert rows[0][4] == "same"


def test_difference_near_a_trip_point_is_listed_but_not_a_miss():
    # Channel 3 trips at 1.475 V, 8% below the 1.6 V point.
    transistor = {("pos", 1): (1.6, [1, 1, 1, 0])}
    rows, misses = transfer.compare(transistor, {("pos", 1): [1, 1, 0, 0]}, TRIPS)
    assert misses == 0
    assert rows[0][4] == "differs near a trip point"


@pytest.mark.parametrize("measured, predicted", [([1, 1, 0, 0], [1, 0, 0, 0]), ([1, 0, 0, 0], [1, 1, 0, 0])])
def test_difference_away_from_a_trip_point_is_a_miss_either_way(measured, predicted):
    # Channel 2 trips at 1.222 V, 24% below the 1.6 V point.
    rows, misses = transfer.compare({("neg", 3): (1.6, measured)}, {("neg", 3): predicted}, TRIPS)
    assert misses == 1
    assert rows[0][4] == "DIFFERS"


def test_missing_model_point_fails():
    with pytest.raises(transfer.TransferError, match="no model code for copy 2, pos"):
        transfer.compare({("pos", 2): (1.1, [1, 0, 0, 0])}, {}, TRIPS)


def test_transfer_testbench_steps_through_the_trip_points(tmp_path, request):
    # With s = 0.5 and V_on = 0.6 on both paths of every channel, each channel trips at 1.2 V.
    params = tmp_path / "params.txt"
    lines = [f"{name} {value}" for name, value in
             [(f"s_{path}{k}", 0.5) for path in "np" for k in range(1, 5)]
             + [(f"von_{path}{k}", 0.6) for path in "np" for k in range(1, 5)]]
    params.write_text("\n".join(lines) + "\n")
    report(request.config, "running scripts/model_transfer.sv on six points around 1.2 V")
    points = [(1, 1.19), (1, 1.21), (-1, 1.19), (-1, 1.21), (1, 0.6), (-1, 2.4)]
    result = transfer.run_model(params, 3.3, points, tmp_path, "case")
    assert [bits for _, _, _, bits in result] == [[0] * 4, [1] * 4, [0] * 4, [1] * 4, [0] * 4, [1] * 4]
    for (sign, target), (polarity, _, peak, _) in zip(points, result):
        assert polarity == sign
        assert peak == pytest.approx(target, rel=1e-3)


def test_transfer_testbench_fails_on_a_garbled_point_list(tmp_path):
    binary = tmp_path / "model_transfer.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_transfer", "-o", str(binary),
                    str(ROOT / "scripts/model_transfer.sv"), str(ROOT / "benches/model_trip.sv"),
                    str(ROOT / "rtl/esd_tdc_model.sv")], check=True)
    listing = tmp_path / "points.txt"
    listing.write_text("1 0.9\npositive 1.1\n")
    result = subprocess.run(["vvp", "-n", str(binary), "+vdd=3.3", f"+points={listing}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error: unreadable line" in result.stdout
