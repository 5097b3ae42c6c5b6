"""Tests of the sequencer bench, its reset test and its script in Icarus."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from bugs import patched_copy  # noqa: E402
from progress import report  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "logic.sh"
LOGIC_TB = ROOT / "benches" / "logic_tb.sv"
RESET_TB = ROOT / "benches" / "reset_tb.sv"
MODEL = ROOT / "rtl" / "esd_tdc_model.sv"
DIRECTED = {1: ["a", "b", "c", "d", "e", "f"], 2: ["a", "b", "c", "d", "e", "f", "g", "h", "i"]}
WIDTHS = [1, 2]
MINIMUM_CHECKS = 64


def figure(log, name):
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return int(values[0])


def simulate(pytestconfig, directory, top, sources, banks):
    binary = directory / f"{top}_banks{banks}.vvp"
    report(pytestconfig, f"compiling {top} at BANKS = {banks} with {sources[0].name}")
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", top, f"-P{top}.BANKS={banks}", "-o", str(binary),
         *map(str, sources)],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    report(pytestconfig, f"running {top} at BANKS = {banks}")
    run = subprocess.run(["vvp", "-n", str(binary)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"{top} done" in run.stdout.splitlines(), "the top stopped early"
    return run.stdout


def run_script(pytestconfig, project, out):
    report(pytestconfig, f"running benches/logic.sh in {project}")
    return subprocess.run(["sh", "benches/logic.sh"], cwd=project,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(out)},
                          capture_output=True, text=True, timeout=300)


def patched_sequencer(pytestconfig, directory, patch):
    return patched_copy(pytestconfig, directory, ROOT, "rtl/tdc_seq.sv", patch)


def scratch_project(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", project / "rtl")
    (project / "benches").mkdir()
    for path in (SCRIPT, LOGIC_TB, RESET_TB):
        shutil.copy(path, project / "benches" / path.name)
    return project


@pytest.fixture(scope="module")
def bench(pytestconfig, tmp_path_factory):
    out = tmp_path_factory.mktemp("logic")
    run = run_script(pytestconfig, ROOT, out)
    for line in run.stdout.splitlines():
        if line.startswith(("logic:", "case", "random", "failures", "checks", "unknown")):
            report(pytestconfig, "  " + line)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout, out


def test_bench_figures(bench):
    log, _ = bench
    assert figure(log, "failures") == 0
    assert figure(log, "checks") >= MINIMUM_CHECKS
    assert figure(log, "unknown_after_reset") == 0
    lines = log.splitlines()
    assert lines.count("reset_tb done") == 2 and lines.count("logic_tb done") == 2


@pytest.mark.parametrize("banks", WIDTHS)
def test_width_figures(bench, banks):
    log, _ = bench
    assert figure(log, f"failures_banks{banks}") == 0
    assert figure(log, f"checks_banks{banks}") >= MINIMUM_CHECKS
    assert figure(log, f"unknown_after_reset_banks{banks}") == 0


def test_figures_sum_both_widths(bench):
    log, _ = bench
    for name in ("failures", "checks", "unknown_after_reset"):
        widths = sum(figure(log, f"{name}_banks{banks}") for banks in WIDTHS)
        assert figure(log, name) == widths, f"{name} is not the sum of both widths"


@pytest.mark.parametrize("banks", WIDTHS)
def test_directed_cases(bench, banks):
    _, out = bench
    log = (out / f"logic_tb_banks{banks}.log").read_text()
    tallies = dict(re.findall(r"^case (\w) \(.*\): (\d+ checks, \d+ failures)$", log, re.MULTILINE))
    assert sorted(tallies) == DIRECTED[banks]
    for name, tally in tallies.items():
        checks, failures = re.fullmatch(r"(\d+) checks, (\d+) failures", tally).groups()
        assert int(checks) > 0, f"case {name} made no check"
        assert int(failures) == 0, f"case {name} failed"


@pytest.mark.parametrize("banks", WIDTHS)
def test_reset_flags_clr_out_of_reset(pytestconfig, tmp_path, banks):
    sequencer = patched_sequencer(pytestconfig, tmp_path, CASES / "seq_clr_no_reset.patch")
    log = simulate(pytestconfig, tmp_path, "reset_tb", [sequencer, RESET_TB], banks)
    assert figure(log, f"unknown_after_reset_banks{banks}") == 1


@pytest.mark.parametrize("banks, unknown", [(1, 5), (2, 9)])
def test_reset_flags_first_stage_out_of_reset(pytestconfig, tmp_path, banks, unknown):
    sequencer = patched_sequencer(pytestconfig, tmp_path, CASES / "seq_sync_no_reset.patch")
    log = simulate(pytestconfig, tmp_path, "reset_tb", [sequencer, RESET_TB], banks)
    assert figure(log, f"unknown_after_reset_banks{banks}") == unknown


def test_scoreboard_flags_short_fill(pytestconfig, tmp_path):
    sequencer = patched_sequencer(pytestconfig, tmp_path, CASES / "seq_fill_short.patch")
    log = simulate(pytestconfig, tmp_path, "logic_tb", [sequencer, MODEL, LOGIC_TB], 1)
    failures = figure(log, "failures_banks1")
    report(pytestconfig, f"  short fill: {failures} failures")
    assert failures > 0
    assert figure(log, "checks_banks1") >= MINIMUM_CHECKS
    assert "case a (burst during the clear): 8 checks, 8 failures" in log


def test_scoreboard_flags_bank_filled_from_bank_0(pytestconfig, tmp_path):
    sequencer = patched_sequencer(pytestconfig, tmp_path, CASES / "seq_bank_fill_from_bank0.patch")
    log = simulate(pytestconfig, tmp_path, "logic_tb", [sequencer, MODEL, LOGIC_TB], 2)
    failures = figure(log, "failures_banks2")
    report(pytestconfig, f"  bank 1 filled from bank 0: {failures} failures")
    assert failures > 0
    assert figure(log, "checks_banks2") >= MINIMUM_CHECKS
    assert re.search(r"^case g \(.*\): (\d+) checks, \1 failures$", log, re.MULTILINE), \
        "a burst on VDDIO alone was not caught at every check"


def test_stale_test_bug_fails(pytestconfig, tmp_path):
    stale = tmp_path / "stale.patch"
    text = (CASES / "seq_fill_short.patch").read_text()
    context = "\n         assign filled[LOW+3] = sync_second[LOW+3];\n"
    assert context in text
    stale.write_text(text.replace(context, "\n         assign filled[LOW+3] = sync_second[LOW+2];\n"))
    with pytest.raises(AssertionError, match="no longer applies"):
        patched_sequencer(pytestconfig, tmp_path, stale)


def test_missing_test_bug_fails(pytestconfig, tmp_path):
    with pytest.raises(AssertionError, match="no longer applies"):
        patched_sequencer(pytestconfig, tmp_path, CASES / "no_such_bug.patch")


def test_script_fails_on_compile_error(pytestconfig, tmp_path):
    project = scratch_project(tmp_path)
    source = project / "rtl" / "tdc_seq.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    run = run_script(pytestconfig, project, tmp_path / "out")
    assert run.returncode != 0
    assert "failures" not in run.stdout


@pytest.mark.parametrize("stand_in", ["reset_tb_banks_no_done.sv", "reset_tb_banks_fatal.sv"])
def test_script_fails_when_a_top_stops(pytestconfig, tmp_path, stand_in):
    project = scratch_project(tmp_path)
    shutil.copy(CASES / stand_in, project / "benches" / "reset_tb.sv")
    run = run_script(pytestconfig, project, tmp_path / "out")
    assert run.returncode != 0
    assert "unknown_after_reset_banks1 = 0" in run.stdout
    assert "unknown_after_reset = " not in run.stdout


def test_script_fails_without_a_width_figure(pytestconfig, tmp_path):
    project = scratch_project(tmp_path)
    shutil.copy(CASES / "reset_tb_banks_no_figure.sv", project / "benches" / "reset_tb.sv")
    run = run_script(pytestconfig, project, tmp_path / "out")
    assert run.returncode != 0
    assert "did not print unknown_after_reset_banks1 once" in run.stderr
    assert "unknown_after_reset = " not in run.stdout
