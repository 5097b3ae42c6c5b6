"""Sequencer tests in Icarus."""

import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from progress import report  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tdc_seq.sv", ROOT / "tests" / "tb_tdc_seq.sv"]
CASES = [
    "reset_values",
    "bubble_fill",
    "read_clear",
    "refuse_larger_burst",
    "refuse_partial_code",
    "event_after_arming",
]
MINIMUM_CHECKS = 80


@pytest.fixture(scope="module")
def log(pytestconfig, tmp_path_factory):
    binary = tmp_path_factory.mktemp("seq") / "tb_tdc_seq.vvp"

    # Compile the testbench
    report(pytestconfig, "compiling tb_tdc_seq with iverilog")
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    assert binary.is_file(), "iverilog wrote no binary"

    # Run it and keep the log
    report(pytestconfig, "running tb_tdc_seq in vvp")
    run = subprocess.run(["vvp", "-n", str(binary)],
                         capture_output=True, text=True, timeout=300)
    for line in run.stdout.splitlines():
        if line.startswith(("case", "  FAIL", "checks", "failures")):
            report(pytestconfig, "  " + line.strip())
    assert run.returncode == 0, run.stdout + run.stderr
    assert "testbench done" in run.stdout, "the testbench stopped early"
    return run.stdout


@pytest.mark.parametrize("name", CASES)
def test_case(log, name):
    assert f"case {name}: start" in log, f"{name} never ran"
    assert f"case {name}: pass" in log, f"{name} failed"


def test_totals(log):
    checks = re.search(r"^checks = (\d+)$", log, re.MULTILINE)
    failures = re.search(r"^failures = (\d+)$", log, re.MULTILINE)
    assert checks and failures, "totals missing from the log"
    assert int(failures.group(1)) == 0
    assert int(checks.group(1)) >= MINIMUM_CHECKS
