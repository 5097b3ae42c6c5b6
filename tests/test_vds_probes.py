"""Terminal voltage probes typed out by benches/vds_probes.py."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vds_probes  # noqa: E402

NETLIST = """
.subckt cell a b c
XMbig a b c 0 sg13_hv_nmos w=1u l=1u ; across a and c
XMsmall c
+ b 0 0 sg13_hv_pmos w=1u l=1u
Cw_c c 0 1f
.ends cell
.subckt board p q r
Xload q p sg13g2_inv_1
.ends board
Xb4 n1 n2 n3 board
Xdut4 n1 n2 n3 cell
"""

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def devices(text=NETLIST):
    return vds_probes.probe_devices([("netlist", text)], "xdut4", "cell")


def test_devices_resolve_ports_and_ground():
    assert devices() == [("xmbig", "n1", "n2", "n3"), ("xmsmall", "n3", "n2", "0")]


def test_internal_nodes_take_the_instance_path():
    text = NETLIST.replace("XMbig a b c", "XMbig a b middle")
    assert devices(text)[0] == ("xmbig", "n1", "n2", "xdut4.middle")


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends board", ""), "has no .ends"),
    (NETLIST.replace("Cw_c c 0 1f", "Xinner a b missing"), "missing is not defined"),
    (NETLIST.replace("Xdut4 n1 n2 n3 cell", "Xdut4 n1 n2 cell"), "3 ports"),
    (NETLIST.replace("Xdut4", "Xdut3"), "one top-level instance xdut4"),
    (NETLIST.replace("Xdut4 n1 n2 n3 cell", "Xdut4 n1 n2 n3 board"), "is a board, not a cell"),
    (NETLIST.replace("Xdut4 n1 n2 n3 cell\n", "").replace(".ends board", "Xdut4 p q r cell\n.ends board"),
     "one top-level instance xdut4"),
    (NETLIST.replace("sg13_hv", "sg13_xx"), "not defined"),
    ("+ dangling\n" + NETLIST, "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(vds_probes.NetlistError, match=message):
        devices(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        vds_probes.main(["--root", str(tmp_path)])
    assert stop.value.code not in (0, None)


WORST = re.compile(r"^v(ds|gs|gd) worst device: (\S+)$")


def run_peak(tmp_path, amplitudes):
    """Drive n1, n2 and n3 with damped sines and return the figures and worst devices."""
    found = devices()
    (tmp_path / "save.inc").write_text(vds_probes.render_save(found, "* save"))
    (tmp_path / "peak.inc").write_text(vds_probes.render_peak(found, "* peak"))
    deck = f"""probe peaks
.include save.inc
Va n1 0 SIN(0 {amplitudes[0]} 250meg 1n 5e7)
Vb n2 0 SIN(0 {amplitudes[1]} 250meg 1n 5e7)
Vc n3 0 SIN(0 {amplitudes[2]} 250meg 1n 5e7)
Ra n1 0 1k
Rb n2 0 1k
Rc n3 0 1k
.control
tran 5p 12n 0 5p
.include peak.inc
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    worst = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        match = WORST.match(line.strip())
        if match:
            worst[match.group(1)] = match.group(2)
    return figures, worst


# XMbig has drain n1, gate n2 and source n3; XMsmall has drain n3, gate n2 and source 0.
@pytest.mark.parametrize("amplitudes, big, small, worst", [
    ((2.0, 0.25, -1.0), (3.0, 1.25, 1.75), (1.0, 0.25, 1.25),
     {"ds": "xmbig", "gs": "xmbig", "gd": "xmbig"}),
    ((-1.0, 3.0, -3.0), (2.0, 6.0, 4.0), (3.0, 3.0, 6.0),
     {"ds": "xmsmall", "gs": "xmbig", "gd": "xmsmall"}),
])
def test_peak_known_answer_both_orders(tmp_path, amplitudes, big, small, worst):
    # The first peak of a damped sine at 250 MHz is exp(-5e7 * 1 ns) of its amplitude.
    first_peak = 0.951229
    figures, found = run_peak(tmp_path, amplitudes)
    for index, pair in enumerate(vds_probes.PAIRS):
        assert figures[f"v{pair}_xmbig_v"] == pytest.approx(big[index] * first_peak, rel=2e-3)
        assert figures[f"v{pair}_xmsmall_v"] == pytest.approx(small[index] * first_peak, rel=2e-3)
        peak = max(big[index], small[index]) * first_peak
        assert figures[f"v{pair}_peak_v"] == pytest.approx(peak, rel=2e-3)
    assert found == worst


def test_built_probes_are_current(tmp_path):
    # make test builds them first, and a missing file fails here.
    save = tmp_path / "vds_save.inc"
    peak = tmp_path / "vds_peak.inc"
    vds_probes.main(["--root", str(ROOT), "--save", str(save), "--peak", str(peak)])
    assert save.read_text() == (ROOT / "build/benches/vds_save.inc").read_text()
    assert peak.read_text() == (ROOT / "build/benches/vds_peak.inc").read_text()


@pytest.mark.parametrize("copy", ["xdut1", "xdut2", "xdut3", "xdut4"])
def test_board_initial_conditions_name_real_nodes(copy):
    # ngspice ignores an .ic or .nodeset on a missing node with only a warning.
    texts = [(str(path), path.read_text())
             for path in [ROOT / "benches/board.inc"] + sorted((ROOT / "ip").glob("*.spice"))]
    seen = set()
    vds_probes.probe_devices(texts, copy, "esd_tdc", seen)
    board = (ROOT / "benches/board.inc").read_text().lower()
    wanted = set()
    for line in board.splitlines():
        if line.startswith((".ic", ".nodeset")):
            wanted.update(re.findall(r"v\((" + copy + r"\.[^)]+)\)", line))
    assert len(wanted) >= 8
    assert wanted <= seen, sorted(wanted - seen)
