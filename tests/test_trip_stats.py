"""Mismatch statistics of the trip bench logs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trip_stats  # noqa: E402


def log(positive, negative):
    lines = ["step 7 of polarity 1: set 1 1 1 1 clear 1 1 1 1"]
    lines += [f"ch{k + 1}_v = {v}" for k, v in enumerate(positive)]
    lines += ["step 7 of polarity -1: set 1 1 1 1 clear 1 1 1 1"]
    lines += [f"ch{k + 1}_v = {v}" for k, v in enumerate(negative)]
    return "\n".join(lines) + "\n"


def write_runs(folder, logs):
    (folder / "tt").mkdir()
    (folder / "tt" / "run.log").write_text(log([9, 9, 9, 9], [9, 9, 9, 9]))
    for number, text in enumerate(logs, 1):
        run = folder / f"tt_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(text)


def test_read_log_splits_polarities():
    text = log([1.0, 1.2, 1.45, 1.75], [1.01, 1.21, 1.46, 1.76])
    assert trip_stats.read_log(text) == [[1.0, 1.2, 1.45, 1.75], [1.01, 1.21, 1.46, 1.76]]


def test_known_mean_sigma_and_extremes():
    # Channel 2 positive-first takes 1.1, 1.2 and 1.3: mean 1.2, sigma 0.1.
    samples = [trip_stats.read_log(log([1.0, v, 1.45, 1.75], [1.0, 1.2, 1.45, 1.75]))
               for v in (1.1, 1.2, 1.3)]
    count, mean, sigma, lowest, highest = trip_stats.summarize(samples)[(2, "positive-first")]
    assert count == 3
    assert mean == pytest.approx(1.2, abs=1e-12)
    assert sigma == pytest.approx(0.1, abs=1e-12)
    assert (lowest, highest) == (1.1, 1.3)
    assert trip_stats.summarize(samples)[(2, "negative-first")][2] == 0


@pytest.mark.parametrize("order", [(0.9, 1.1), (1.1, 0.9)])
def test_extremes_in_either_order(tmp_path, order):
    write_runs(tmp_path, [log([order[0]] + [1.2, 1.45, 1.75], [1.0, 1.2, 1.45, 1.75]),
                          log([order[1]] + [1.2, 1.45, 1.75], [1.0, 1.2, 1.45, 1.75])])
    table = trip_stats.summarize(trip_stats.collect(tmp_path))
    assert table[(1, "positive-first")][3:] == (0.9, 1.1)
    assert table[(1, "negative-first")][3:] == (1.0, 1.0)


def test_nominal_run_is_not_a_sample(tmp_path):
    write_runs(tmp_path, [log([1.0, 1.2, 1.45, 1.75], [1.0, 1.2, 1.45, 1.75])] * 2)
    assert len(trip_stats.collect(tmp_path)) == 2


@pytest.mark.parametrize("text, message", [
    (log([1.0, 1.2, 1.45, 1.75], [1.0, 1.2, 1.45]), "7 trip points"),
    (log([1.0, 1.2, 1.45, 1.75], [1.0, 1.2, 1.45, 1.75]).replace("ch3_v = 1.45", "ch3_v = nan"),
     "not a trip point"),
    (log([1.0, 1.2, 1.45, 1.75], [1.0, 1.2, 1.45, 1.75]).replace("ch2_v = 1.2", "ch2_v = 1.2.1"),
     "not a number"),
    (log([1.0, 1.45, 1.2, 1.75], [1.0, 1.2, 1.45, 1.75]).replace("ch2_v = 1.45\nch3_v = 1.2",
                                                                "ch3_v = 1.2\nch2_v = 1.45"),
     "out of order"),
    ("error: channel 1 trip point is outside the bracket for polarity 1\n", "error"),
    ("", "0 trip points"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(trip_stats.LogError, match=message):
        trip_stats.read_log(text)


def test_missing_folder_or_log_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        trip_stats.main([str(tmp_path / "absent")])
    assert stop.value.code not in (0, None)
    write_runs(tmp_path, [log([1.0, 1.2, 1.45, 1.75], [1.0, 1.2, 1.45, 1.75])])
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(SystemExit) as stop:
        trip_stats.main([str(tmp_path)])
    assert stop.value.code not in (0, None)


def test_one_sample_has_no_sigma(tmp_path):
    write_runs(tmp_path, [log([1.0, 1.2, 1.45, 1.75], [1.0, 1.2, 1.45, 1.75])])
    with pytest.raises(trip_stats.LogError, match="at least 2"):
        trip_stats.summarize(trip_stats.collect(tmp_path))
