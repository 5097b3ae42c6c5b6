"""Self-test terms of the channel model in Icarus."""

import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from bugs import patched_copy  # noqa: E402
from progress import report  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "esd_tdc_model.sv"
TESTBENCH = ROOT / "tests" / "tb_model_selftest.sv"
BUGS = ROOT / "tests" / "cases"
CASES = [
    "testn_rail_off",
    "testn_below_power_on",
    "idle_clear",
    "testn_early_clear",
    "testn_middle_clear",
    "testn_late_clear",
    "testp_early_clear",
    "testp_middle_clear",
    "testp_late_clear",
]
MINIMUM_CHECKS = 50


def compile_bench(pytestconfig, directory, model):
    binary = directory / "tb_model_selftest.vvp"
    report(pytestconfig, f"compiling tb_model_selftest with {model.name}")
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_model_selftest", "-o", str(binary),
         str(model), str(TESTBENCH)],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    assert not build.stderr.strip(), f"iverilog warned:\n{build.stderr}"
    return binary


def run_bench(pytestconfig, binary, *plusargs):
    report(pytestconfig, f"running tb_model_selftest {' '.join(plusargs)}".rstrip())
    return subprocess.run(["vvp", "-n", str(binary), *plusargs],
                          capture_output=True, text=True, timeout=300)


def finished_log(run):
    assert run.returncode == 0, run.stdout + run.stderr
    assert "testbench done" in run.stdout.splitlines(), "the testbench stopped early"
    return run.stdout


def failed_cases(log):
    """Return the cases that failed, after checking that every case started and ended once."""
    failed = set()
    for name in CASES:
        assert log.count(f"case {name}: start") == 1, f"{name} did not start once"
        ends = re.findall(rf"^case {name}: (pass|fail \(\d+\))$", log, re.MULTILINE)
        assert len(ends) == 1, f"{name} did not end once"
        if ends[0] != "pass":
            failed.add(name)
    return failed


def patched_model(pytestconfig, directory, patch):
    return patched_copy(pytestconfig, directory, ROOT, "rtl/esd_tdc_model.sv", patch)


def tau_file(directory, factor):
    path = directory / f"tau_{factor}.txt"
    lines = [f"tau_{side}{k} {1000.0 * factor}" for side in "np" for k in range(1, 5)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def binary(pytestconfig, tmp_path_factory):
    return compile_bench(pytestconfig, tmp_path_factory.mktemp("selftest"), MODEL)


@pytest.fixture(scope="module")
def log(pytestconfig, binary):
    text = finished_log(run_bench(pytestconfig, binary))
    for line in text.splitlines():
        if line.startswith(("case", "  FAIL", "checks", "failures")):
            report(pytestconfig, "  " + line.strip())
    return text


@pytest.mark.parametrize("name", CASES)
def test_case(log, name):
    assert name not in failed_cases(log), f"{name} failed"


def test_totals(log):
    checks = re.search(r"^checks = (\d+)$", log, re.MULTILINE)
    failures = re.search(r"^failures = (\d+)$", log, re.MULTILINE)
    assert checks and failures, "totals missing from the log"
    assert int(failures.group(1)) == 0
    assert int(checks.group(1)) >= MINIMUM_CHECKS


@pytest.mark.parametrize("factor, expected", [
    (0.5, {"testn_early_clear", "testp_early_clear"}),
    (2.0, {"testn_middle_clear", "testp_middle_clear"}),
])
def test_tau_off_by_two_fails(pytestconfig, binary, tmp_path, factor, expected):
    log = finished_log(run_bench(pytestconfig, binary, f"+model_params={tau_file(tmp_path, factor)}"))
    failed = failed_cases(log)
    report(pytestconfig, f"  tau times {factor}: {sorted(failed)} failed")
    assert failed == expected


def test_swapped_decay_fails(pytestconfig, tmp_path):
    model = patched_model(pytestconfig, tmp_path, BUGS / "model_decay_swapped.patch")
    log = finished_log(run_bench(pytestconfig, compile_bench(pytestconfig, tmp_path, model)))
    failed = failed_cases(log)
    report(pytestconfig, f"  decay sign swapped: {sorted(failed)} failed")
    assert failed == {"testn_middle_clear", "testn_late_clear",
                      "testp_middle_clear", "testp_late_clear"}


def test_switch_ignoring_rail_fails(pytestconfig, tmp_path):
    model = patched_model(pytestconfig, tmp_path, BUGS / "model_switch_ignores_rail.patch")
    log = finished_log(run_bench(pytestconfig, compile_bench(pytestconfig, tmp_path, model)))
    failed = failed_cases(log)
    report(pytestconfig, f"  switch ignoring the rail: {sorted(failed)} failed")
    assert failed == {"testn_below_power_on"}


def test_garbled_parameters_fail(pytestconfig, binary, tmp_path):
    params = tmp_path / "garbled.txt"
    params.write_text("tau_n1 one_microsecond\n")
    run = run_bench(pytestconfig, binary, f"+model_params={params}")
    assert run.returncode != 0 or "testbench done" not in run.stdout.splitlines()


def test_missing_case_fails(log):
    with pytest.raises(AssertionError, match="testp_late_clear did not start once"):
        failed_cases(log.replace("case testp_late_clear: start\n", ""))
