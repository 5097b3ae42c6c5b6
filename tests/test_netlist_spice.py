"""Gate netlist typed out as SPICE."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_spice  # noqa: E402

SCRIPT = ROOT / "scripts" / "netlist_spice.py"
CASE = ROOT / "tests" / "cases" / "gates_small.v"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELLS = KIT / "spice" / "sg13g2_stdcell.spice"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def views():
    return (netlist_spice.read_subcircuits(CELLS.read_text()),
            netlist_spice.read_directions(LIBERTY.read_text()))


def type_out(views, text):
    return netlist_spice.type_out(text, *views, "case.v").splitlines()


def test_ports_high_bit_first_and_supplies_last(views):
    lines = type_out(views, CASE.read_text())
    assert lines[2] == ".subckt pair clk rst_n d_1 d_0 q_1 q_0 q_n VDD VSS"
    assert lines[-1] == ".ends pair"


def test_pins_follow_the_cell_order_and_aliases_take_port_names(views):
    lines = type_out(views, CASE.read_text())
    # The flip-flop's SPICE order is Q CLK D RESET_B, and stage is the port bit q[1].
    assert "X_1_ q_1 clk d_1 rst_n VDD VSS sg13g2_dfrbpq_1" in lines
    assert "X_2_ q_n q_1 VDD VSS sg13g2_inv_1" in lines


def test_open_output_gets_its_own_node(views):
    lines = type_out(views, CASE.read_text())
    assert "X_3_ q_0 open__3__Q_N clk d_0 rst_n VDD VSS sg13g2_dfrbp_1" in lines


def test_open_input_fails(views):
    text = CASE.read_text().replace("    .A(stage),\n", "")
    with pytest.raises(ValueError, match="input A of _2_"):
        type_out(views, text)


def test_constant_fails(views):
    text = CASE.read_text().replace(".D(d[0])", ".D(1'b0)")
    with pytest.raises(ValueError, match="single bit"):
        type_out(views, text)


def test_unknown_cell_fails(views):
    text = CASE.read_text().replace("sg13g2_inv_1 _2_", "sg13g2_inv_7 _2_")
    with pytest.raises(ValueError, match="sg13g2_inv_7"):
        type_out(views, text)


def test_joined_ports_fail(views):
    text = CASE.read_text().replace("assign q_n = _0_;", "assign q_n = q[0];")
    with pytest.raises(ValueError, match="joined"):
        type_out(views, text)


def test_script_fails_on_a_garbled_netlist(tmp_path):
    path = tmp_path / "garbled.v"
    path.write_text("modul pair(clk);\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--cells", str(CELLS),
                             "--liberty", str(LIBERTY)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no module header" in result.stderr


def test_script_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.v"), "--cells",
                             str(CELLS), "--liberty", str(LIBERTY)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
