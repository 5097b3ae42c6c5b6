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
BANK_CASES = ["bank_apart", "refuse_other_bank", "refuse_one_bank_code"]
MINIMUM_CHECKS = {1: 80, 2: 800}


def compile_bench(pytestconfig, binary, banks):
    report(pytestconfig, f"compiling tb_tdc_seq at BANKS = {banks} with iverilog")
    return subprocess.run(
        ["iverilog", "-g2012", "-Wall", f"-Ptb_tdc_seq.BANKS={banks}", "-o", str(binary),
         *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module", params=[1, 2], ids=["banks1", "banks2"])
def run(pytestconfig, tmp_path_factory, request):
    banks = request.param
    binary = tmp_path_factory.mktemp("seq") / f"tb_tdc_seq_banks{banks}.vvp"

    # Compile the testbench
    build = compile_bench(pytestconfig, binary, banks)
    assert build.returncode == 0, build.stdout + build.stderr
    assert binary.is_file(), "iverilog wrote no binary"

    # Run it and keep the log
    report(pytestconfig, f"running tb_tdc_seq at BANKS = {banks} in vvp")
    result = subprocess.run(["vvp", "-n", str(binary)],
                            capture_output=True, text=True, timeout=300)
    for line in result.stdout.splitlines():
        if line.startswith(("case", "  FAIL", "checks", "failures")):
            report(pytestconfig, "  " + line.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert "testbench done" in result.stdout, "the testbench stopped early"
    return banks, result.stdout


@pytest.mark.parametrize("name", CASES + BANK_CASES)
def test_case(run, name):
    banks, log = run
    if name in BANK_CASES and banks == 1:
        assert f"case {name}: start" not in log, f"{name} ran with one bank"
        return
    assert f"case {name}: start" in log, f"{name} never ran"
    assert f"case {name}: pass" in log, f"{name} failed"


def test_totals(run):
    banks, log = run
    checks = re.search(r"^checks = (\d+)$", log, re.MULTILINE)
    failures = re.search(r"^failures = (\d+)$", log, re.MULTILINE)
    assert checks and failures, "totals missing from the log"
    assert int(failures.group(1)) == 0
    assert int(checks.group(1)) >= MINIMUM_CHECKS[banks]


def test_three_banks_refused(pytestconfig, tmp_path):
    build = compile_bench(pytestconfig, tmp_path / "tb_tdc_seq_banks3.vvp", 3)
    assert build.returncode != 0
    assert "BANKS must be 1 or 2" in build.stdout + build.stderr
