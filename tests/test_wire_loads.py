"""Tests of scripts/wire_loads.py on a small top of two leaves."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wire_loads"
sys.path.insert(0, str(ROOT / "scripts"))
import wire_loads  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "wire_loads.py"), *args],
                          capture_output=True, text=True)


def loads(macro="macro.spice", leaf="leaf.spice"):
    return wire_loads.wire_loads((CASES / "top.spice").read_text(),
                                 (CASES / macro).read_text(),
                                 {"leaf": (CASES / leaf).read_text()}, top="top")


def test_known_wiring():
    # a: 10 fF in the macro, 2 fF from each of the two leaves; b: 5 fF, 2 fF from one leaf.
    result = loads()
    assert result["a"] == pytest.approx((10.0, 4.0, 6.0), abs=1e-9)
    assert result["b"] == pytest.approx((5.0, 2.0, 3.0), abs=1e-9)


def test_units():
    assert wire_loads.femtofarads("1e-15", "t") == pytest.approx(1.0)
    assert wire_loads.femtofarads("0.002p", "t") == pytest.approx(2.0)
    assert wire_loads.femtofarads("3000a", "t") == pytest.approx(3.0)
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.femtofarads("-1f", "t")


def test_table_from_the_command():
    done = run("--schematic", str(CASES / "top.spice"), "--top", "top",
               "--macro", str(CASES / "macro.spice"), str(CASES / "leaf.spice"))
    assert done.returncode == 0, done.stderr
    assert "| a | 10.0 | 4.0 | 6.0 |" in done.stdout
    assert "| b | 5.0 | 2.0 | 3.0 |" in done.stdout


def test_garbled_value_fails():
    with pytest.raises(wire_loads.NetlistError, match="not a number"):
        loads(macro="macro_garbled.spice")
    done = run("--schematic", str(CASES / "top.spice"), "--top", "top",
               "--macro", str(CASES / "macro_garbled.spice"), str(CASES / "leaf.spice"))
    assert done.returncode != 0
    assert "|" not in done.stdout


def test_missing_leaf_fails():
    with pytest.raises(wire_loads.NetlistError, match="no extracted netlist of leaf"):
        wire_loads.wire_loads((CASES / "top.spice").read_text(),
                              (CASES / "macro.spice").read_text(), {}, top="top")


def test_missing_file_fails():
    done = run("--schematic", str(CASES / "top.spice"), "--top", "top",
               "--macro", str(CASES / "absent.spice"), str(CASES / "leaf.spice"))
    assert done.returncode != 0
    assert "absent.spice" in done.stderr


def test_net_without_capacitance_fails():
    text = (CASES / "macro.spice").read_text().replace("C3 b vss 2f", "").replace("C1 a b 3f", "C1 a vss 3f")
    with pytest.raises(wire_loads.NetlistError, match="net b"):
        wire_loads.wire_loads((CASES / "top.spice").read_text(), text,
                              {"leaf": (CASES / "leaf.spice").read_text()}, top="top")
