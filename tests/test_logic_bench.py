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
DIRECTED = ["a", "b", "c", "d", "e"]
MINIMUM_CHECKS = 64


def figure(log, name):
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return int(values[0])


def simulate(pytestconfig, directory, top, sources):
    binary = directory / f"{top}.vvp"
    report(pytestconfig, f"compiling {top} with {sources[0].name}")
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    report(pytestconfig, f"running {top}")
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
def bench_log(pytestconfig, tmp_path_factory):
    run = run_script(pytestconfig, ROOT, tmp_path_factory.mktemp("logic"))
    for line in run.stdout.splitlines():
        if line.startswith(("case", "random", "failures", "checks", "unknown")):
            report(pytestconfig, "  " + line)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_bench_figures(bench_log):
    assert figure(bench_log, "failures") == 0
    assert figure(bench_log, "checks") >= MINIMUM_CHECKS
    assert figure(bench_log, "unknown_after_reset") == 0
    lines = bench_log.splitlines()
    assert "reset_tb done" in lines and "logic_tb done" in lines


@pytest.mark.parametrize("name", DIRECTED)
def test_directed_case(bench_log, name):
    tally = re.search(rf"^case {name} \(.*\): (\d+) checks, (\d+) failures$",
                      bench_log, re.MULTILINE)
    assert tally, f"case {name} never finished"
    assert int(tally.group(1)) > 0
    assert int(tally.group(2)) == 0


def test_reset_flags_clr_out_of_reset(pytestconfig, tmp_path):
    sequencer = patched_sequencer(pytestconfig, tmp_path, CASES / "seq_clr_no_reset.patch")
    log = simulate(pytestconfig, tmp_path, "reset_tb", [sequencer, RESET_TB])
    assert figure(log, "unknown_after_reset") == 1


def test_reset_flags_first_stage_out_of_reset(pytestconfig, tmp_path):
    sequencer = patched_sequencer(pytestconfig, tmp_path, CASES / "seq_sync_no_reset.patch")
    log = simulate(pytestconfig, tmp_path, "reset_tb", [sequencer, RESET_TB])
    assert figure(log, "unknown_after_reset") == 5


def test_scoreboard_flags_short_fill(pytestconfig, tmp_path):
    sequencer = patched_sequencer(pytestconfig, tmp_path, CASES / "seq_fill_short.patch")
    log = simulate(pytestconfig, tmp_path, "logic_tb", [sequencer, MODEL, LOGIC_TB])
    failures = figure(log, "failures")
    report(pytestconfig, f"  short fill: {failures} failures")
    assert failures > 0
    assert figure(log, "checks") >= MINIMUM_CHECKS
    assert "case a (burst during the clear): 8 checks, 8 failures" in log


def test_stale_test_bug_fails(pytestconfig, tmp_path):
    stale = tmp_path / "stale.patch"
    text = (CASES / "seq_fill_short.patch").read_text()
    context = "\n     assign filled[3] = sync_second[3];\n"
    assert context in text
    stale.write_text(text.replace(context, "\n     assign filled[3] = sync_second[2];\n"))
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
    assert "failures =" not in run.stdout


@pytest.mark.parametrize("stand_in", ["reset_tb_no_done.sv", "reset_tb_fatal.sv"])
def test_script_fails_when_a_top_stops(pytestconfig, tmp_path, stand_in):
    project = scratch_project(tmp_path)
    shutil.copy(CASES / stand_in, project / "benches" / "reset_tb.sv")
    run = run_script(pytestconfig, project, tmp_path / "out")
    assert run.returncode != 0
    assert "unknown_after_reset = 0" in run.stdout
