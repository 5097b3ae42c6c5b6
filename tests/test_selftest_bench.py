"""Self-test bench on a behavioural stand-in IP with known paths, delays and hold times."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from kit_deck import expand, run, typical  # noqa: E402
from progress import report  # noqa: E402

STANDIN = ROOT / "tests/cases/standin_selftest.spice"
GOOD = {"n": [1, 1, 1, 1], "p": [1, 1, 1, 1]}


def run_bench(pytestconfig, tmp_path, paths=GOOD, delay_n=100e-9, delay_p=30e-9,
              hold_n=1e-6, hold_p=1e-6, spurious=0, standin=STANDIN):
    """Run benches/selftest.sp with the stand-in in place of the IP."""
    deck = expand(ROOT / "benches/selftest.sp", {"ip/esd_tdc.spice": standin})
    flags = [f"n{k + 1}={value}" for k, value in enumerate(paths["n"])]
    flags += [f"p{k + 1}={value}" for k, value in enumerate(paths["p"])]
    header = typical([".param vdd=3.3 vddl=1.2",
                      f".param delay_n={delay_n} delay_p={delay_p} hold_n={hold_n} hold_p={hold_p}",
                      f".param spurious={spurious} " + " ".join(flags)])
    report(pytestconfig, f"  selftest on the stand-in: paths {paths}, delays {delay_n} {delay_p}, "
                         f"holds {hold_n} {hold_p}, spurious {spurious}")
    return run(tmp_path, deck, header)


def single(figures, name, log):
    values = figures.get(name)
    assert values is not None and len(values) == 1, f"{name} missing\n{log[-2000:]}"
    return values[0]


def test_working_paths_set_and_clear(pytestconfig, tmp_path):
    figures, log = run_bench(pytestconfig, tmp_path)
    assert single(figures, "set_before_test", log) == 0
    assert single(figures, "n_set", log) == 4
    assert single(figures, "n_cleared", log) == 0
    assert single(figures, "p_set", log) == 4
    assert single(figures, "p_cleared", log) == 0


# Unequal delays on the two paths, so a swapped or halved reading fails
def test_delays_are_read_from_each_input(pytestconfig, tmp_path):
    figures, log = run_bench(pytestconfig, tmp_path)
    assert single(figures, "n_delay_ns", log) == pytest.approx(100, abs=3)
    assert single(figures, "p_delay_ns", log) == pytest.approx(30, abs=3)


@pytest.mark.parametrize("paths, n_set, p_set", [
    ({"n": [1, 1, 0, 1], "p": [1, 1, 1, 1]}, 3, 4),
    ({"n": [1, 1, 1, 1], "p": [1, 0, 0, 1]}, 4, 2),
])
def test_broken_path_is_counted_on_its_own_input(pytestconfig, tmp_path, paths, n_set, p_set):
    figures, log = run_bench(pytestconfig, tmp_path, paths=paths)
    assert single(figures, "n_set", log) == n_set
    assert single(figures, "p_set", log) == p_set


# A hold of 20 us keeps the drive above 0.5 V through the clear 5 us after each pulse
@pytest.mark.parametrize("hold_n, hold_p, n_cleared, p_cleared", [
    (20e-6, 1e-6, 4, 4),
    (1e-6, 20e-6, 0, 4),
])
def test_clear_during_the_hold_does_not_take(pytestconfig, tmp_path, hold_n, hold_p, n_cleared, p_cleared):
    figures, log = run_bench(pytestconfig, tmp_path, hold_n=hold_n, hold_p=hold_p)
    assert single(figures, "n_cleared", log) == n_cleared
    assert single(figures, "p_cleared", log) == p_cleared


def test_code_set_before_the_test_is_counted(pytestconfig, tmp_path):
    figures, log = run_bench(pytestconfig, tmp_path, spurious=1)
    assert single(figures, "set_before_test", log) == 1


def test_missing_ip_prints_no_figure(pytestconfig, tmp_path):
    figures, log = run_bench(pytestconfig, tmp_path, standin=tmp_path / "missing.spice")
    assert "n_set" not in figures and "p_set" not in figures, log[-2000:]
