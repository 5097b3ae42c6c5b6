"""Ladder table from the ladder bench's log."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ladder_table  # noqa: E402

SCRIPT = ROOT / "scripts" / "ladder_table.py"
CASE = ROOT / "tests" / "cases" / "ladder_log.txt"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True, timeout=60)


def test_reads_come_back_in_order_with_their_fields():
    reads = ladder_table.parse(CASE.read_text())
    assert [read["read"] for read in reads] == list(range(20))
    assert reads[3] == {"read": 3, "rail": "vss", "polarity": "neg",
                        "amplitude_v": pytest.approx(0.7014), "expected": 0, "code": 0}
    assert reads[17]["rail"] == "vdd" and reads[17]["polarity"] == "neg"
    assert reads[17]["amplitude_v"] == pytest.approx(2.27955)
    assert reads[8]["amplitude_v"] == pytest.approx(1.31736)


def test_table_shows_codes_in_binary_and_counts_matches():
    text, matching = ladder_table.table(ladder_table.parse(CASE.read_text()))
    assert matching == 20
    assert "| 18 | VDD | neg | 2.280 | 1111 | 1111 |" in text
    assert "| 11 | VSS | pos | 1.323 | 0011 | 0011 |" in text
    assert text.endswith("20 of 20 reads match")


def test_script_passes_on_the_case():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    assert "20 of 20 reads match" in result.stdout


def test_wrong_read_is_shown_and_fails(tmp_path):
    text = CASE.read_text().replace("ladder_read 9 vdd neg 1.32264 3 3", "ladder_read 9 vdd neg 1.32264 3 1")
    assert text != CASE.read_text()
    path = tmp_path / "run.log"
    path.write_text(text)
    result = run(path)
    assert result.returncode == 1
    assert "| 10 | VDD | neg | 1.323 | 0011 | 0001 |" in result.stdout
    assert "19 of 20 reads match" in result.stdout


def test_missing_read_fails(tmp_path):
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("ladder_read 12 ")]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode == 1
    assert "[12]" in result.stderr


def test_garbled_read_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CASE.read_text().replace("ladder_read 5 vdd neg", "ladder_read 5 vdd sideways"))
    result = run(path)
    assert result.returncode == 1
    assert "unreadable" in result.stderr


def test_repeated_read_fails():
    text = CASE.read_text() + "ladder_read 2 vss pos 0.7014 0 0\n"
    with pytest.raises(ValueError, match="twice"):
        ladder_table.parse(text)


def test_missing_log_fails(tmp_path):
    result = run(tmp_path / "absent.log")
    assert result.returncode == 1
