"""Tests of the LEF writer on small drawn cells."""

import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from progress import report  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "write_lef.py"

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
LAYER_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", TOPMETAL2: "TopMetal2"}
PORTS = "VDD:power VSS:ground A:input Y:output"


def label(layer):
    return (layer[0], 25)


def draw(path, mirror=False, skip=(), extra=()):
    """Draw a small block: a leaf cell placed under the top cell, pins at the edges.

    Its extremes are the leaf's Metal1 at the lower left and the VDD strap at the upper
    right; mirror swaps them between the two cells.
    """
    sign = -1 if mirror else 1
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    leaf = layout.create_cell("leaf")

    def box(cell, layer, left, bottom, right, upper):
        x1, x2 = sorted((sign * left, sign * right))
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, bottom, x2, upper))

    def text(layer, string, x, y):
        if string not in skip:
            top.shapes(layout.layer(*label(layer))).insert(db.DText(string, db.DTrans(sign * x, y)))

    # Leaf shapes, placed at 4 um
    box(leaf, METAL1, -6.0, -1.0, -3.0, 0.5)
    box(leaf, METAL2, 1.5, 0.0, 2.5, 1.0)
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(sign * 4.0, 0.0)))

    # VDD strap on TopMetal2 across the top, VSS on Metal1 at the bottom
    box(top, TOPMETAL2, 0.0, 20.0, 30.0, 25.0)
    text(TOPMETAL2, "VDD", 1.0, 22.0)
    box(top, METAL1, 5.0, 0.0, 15.0, 1.0)
    text(METAL1, "VSS", 10.0, 0.5)

    # Input A on Metal2, joined to the leaf's Metal2 at x 5.5 to 6.5
    box(top, METAL2, 6.0, 0.0, 7.0, 3.0)
    text(METAL2, "A", 6.5, 2.5)

    # Output Y on an L of Metal3, and an unlabelled Metal3 obstruction
    box(top, METAL3, 20.0, 0.0, 21.0, 4.0)
    box(top, METAL3, 20.0, 3.0, 24.0, 4.0)
    text(METAL3, "Y", 20.5, 0.5)
    box(top, METAL3, 26.0, 5.0, 27.0, 6.0)

    # Inner net labels, which are no ports
    text(METAL3, "inner", 26.5, 5.5)

    for layer, string, x, y in extra:
        top.shapes(layout.layer(*label(layer))).insert(db.DText(string, db.DTrans(sign * x, y)))
    layout.write(str(path))
    return path


def run(pytestconfig, gds, lef, *extra, ports=PORTS):
    arguments = [sys.executable, str(SCRIPT), str(gds), str(lef)]
    if ports is not None:
        arguments += ["--ports", ports]
    result = subprocess.run(arguments + list(extra), capture_output=True, text=True, timeout=120)
    report(pytestconfig, f"  {gds.name}: exit {result.returncode} "
                         f"{(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    return result


def parse(path):
    """Read back what the writer puts in a LEF: header values, pins and shapes in um."""
    macro = {"pins": {}, "obs": {}}
    section = layer = None
    for raw in path.read_text().splitlines():
        words = raw.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        head = words[0]
        if head == "MACRO":
            macro["name"] = words[1]
        elif head in ("SIZE", "ORIGIN", "FOREIGN", "CLASS", "SYMMETRY", "DIRECTION", "USE") and section != "obs":
            target = macro["pins"][section] if section else macro
            target[head] = words[1:]
        elif head == "PIN":
            section = words[1]
            macro["pins"][section] = {"shapes": {}}
        elif head == "OBS":
            section = "obs"
        elif head == "LAYER":
            layer = words[1]
        elif head in ("RECT", "POLYGON"):
            numbers = [float(word) for word in words[1:]]
            points = list(zip(numbers[0::2], numbers[1::2]))
            if head == "RECT":
                assert len(points) == 2, raw
                (x1, y1), (x2, y2) = points
                points = [(x1, y1), (x1, y2), (x2, y2), (x2, y1)]
            shapes = macro["obs"] if section == "obs" else macro["pins"][section]["shapes"]
            shapes.setdefault(layer, []).append((head, points))
        elif head == "END" and len(words) > 1 and words[1] in macro["pins"]:
            section = None
        elif head == "END" and section == "obs":
            section = None
    return macro


def region(shapes):
    result = db.Region()
    for _, points in shapes:
        result.insert(db.DPolygon([db.DPoint(x, y) for x, y in points]).to_itype(0.001))
    return result.merged()


def flat_metal(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("tiny")
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def test_pins_obstructions_and_size(pytestconfig, tmp_path):
    gds, lef = draw(tmp_path / "tiny.gds"), tmp_path / "tiny.lef"
    result = run(pytestconfig, gds, lef)
    assert result.returncode == 0, result.stderr
    text = lef.read_text()
    macro = parse(lef)

    # Header, size and origin from the leaf's corner at -2, -1 and the strap's at 30, 25
    assert text.startswith("# Generated from "), text[:200]
    assert "VERSION 5.8 ;" in text and text.rstrip().endswith("END LIBRARY")
    assert macro["name"] == "tiny"
    assert macro["CLASS"] == ["BLOCK"]
    assert [float(v) for v in macro["SIZE"] if v != "BY"] == [32.0, 26.0]
    assert [float(v) for v in macro["ORIGIN"]] == [2.0, 1.0]

    # Pins with their direction and use, each on its own metal
    pins = macro["pins"]
    assert list(pins) == ["VDD", "VSS", "A", "Y"]
    assert (pins["VDD"]["DIRECTION"], pins["VDD"]["USE"]) == (["INOUT"], ["POWER"])
    assert (pins["VSS"]["DIRECTION"], pins["VSS"]["USE"]) == (["INOUT"], ["GROUND"])
    assert (pins["A"]["DIRECTION"], pins["A"]["USE"]) == (["INPUT"], ["SIGNAL"])
    assert (pins["Y"]["DIRECTION"], pins["Y"]["USE"]) == (["OUTPUT"], ["SIGNAL"])
    assert pins["VDD"]["shapes"] == {"TopMetal2": [("RECT", [(0, 20), (0, 25), (30, 25), (30, 20)])]}
    assert pins["VSS"]["shapes"] == {"Metal1": [("RECT", [(5, 0), (5, 1), (15, 1), (15, 0)])]}

    # A takes the leaf's Metal2 that touches it, and Y its L as one polygon
    assert list(pins["A"]["shapes"]) == ["Metal2"]
    expected_a = db.Region(db.Box(5500, 0, 7000, 1000)) + db.Region(db.Box(6000, 0, 7000, 3000))
    assert (region(pins["A"]["shapes"]["Metal2"]) ^ expected_a.merged()).is_empty()
    [(kind, points)] = pins["Y"]["shapes"]["Metal3"]
    assert kind == "POLYGON" and len(points) == 6
    assert region(pins["Y"]["shapes"]["Metal3"]).area() == (4 + 3) * 1_000_000

    # Obstructions: the leaf's Metal1 moved by 4 um and the loose Metal3, and no pin
    assert macro["obs"]["Metal1"] == [("RECT", [(-2, -1), (-2, 0.5), (1, 0.5), (1, -1)])]
    assert macro["obs"]["Metal3"] == [("RECT", [(26, 5), (26, 6), (27, 6), (27, 5)])]
    assert "Metal2" not in macro["obs"] and "TopMetal2" not in macro["obs"]


def test_every_metal_under_one_pin_or_obs(pytestconfig, tmp_path):
    gds, lef = draw(tmp_path / "tiny.gds"), tmp_path / "tiny.lef"
    assert run(pytestconfig, gds, lef).returncode == 0
    macro = parse(lef)
    for layer, name in LAYER_NAMES.items():
        pins = db.Region()
        for pin in macro["pins"].values():
            pins += region(pin["shapes"].get(name, []))
        obs = region(macro["obs"].get(name, []))
        assert (pins & obs).is_empty(), name
        assert ((pins + obs).merged() ^ flat_metal(gds, layer)).is_empty(), name


@pytest.mark.parametrize("mirror, origin", [(False, [2.0, 1.0]), (True, [30.0, 1.0])])
def test_size_takes_both_extremes(pytestconfig, tmp_path, mirror, origin):
    gds, lef = draw(tmp_path / "tiny.gds", mirror=mirror), tmp_path / "tiny.lef"
    assert run(pytestconfig, gds, lef).returncode == 0
    macro = parse(lef)
    assert [float(v) for v in macro["SIZE"] if v != "BY"] == [32.0, 26.0]
    assert [float(v) for v in macro["ORIGIN"]] == origin


def test_table_of_the_cell_is_the_default(pytestconfig, tmp_path):
    gds = draw(tmp_path / "tiny.gds")
    result = run(pytestconfig, gds, tmp_path / "tiny.lef", ports=None)
    assert result.returncode == 1
    assert "no port table for tiny" in result.stderr


def test_macro_table(pytestconfig, tmp_path):
    """The macro's own table names its ten ports with their kinds."""
    sys.path.insert(0, str(SCRIPT.parent))
    import write_lef
    ports = write_lef.parse_ports(write_lef.PORTS["esd_tdc"])
    assert ports == {"VDD": "power", "VSS": "ground", "VDDL": "power", "CLR": "input",
                     "CODE1": "output", "CODE2": "output", "CODE3": "output", "CODE4": "output",
                     "TESTN": "input", "TESTP": "input"}
    report(pytestconfig, "  esd_tdc: 10 ports in the table")


@pytest.mark.parametrize("case, draw_options, ports, message", [
    ("missing label", {"skip": ("Y",)}, PORTS, "no label on metal in the top cell for port Y"),
    ("label off metal", {"extra": [(METAL1, "Y", 18.0, 10.0)]}, PORTS, "lies on no Metal1"),
    ("two ports on one shape", {"extra": [(TOPMETAL2, "VSS", 29.0, 22.0)]}, PORTS, "share one TopMetal2"),
    ("unknown kind", {}, "VDD:power VSS:ground A:input Y:sideways", "is not NAME:KIND"),
    ("no ports", {}, "", "no ports listed"),
])
def test_bad_input_fails(pytestconfig, tmp_path, case, draw_options, ports, message):
    gds, lef = draw(tmp_path / "tiny.gds", **draw_options), tmp_path / "tiny.lef"
    report(pytestconfig, f"  case: {case}")
    result = run(pytestconfig, gds, lef, ports=ports)
    assert result.returncode == 1
    assert message in result.stderr
    assert not lef.exists()


def test_garbled_gds_fails(pytestconfig, tmp_path):
    gds, lef = tmp_path / "garbled.gds", tmp_path / "garbled.lef"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    result = run(pytestconfig, gds, lef)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not lef.exists()


def test_missing_gds_fails(pytestconfig, tmp_path):
    result = run(pytestconfig, tmp_path / "missing.gds", tmp_path / "missing.lef")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_second_top_cell_needs_a_name(pytestconfig, tmp_path):
    gds = draw(tmp_path / "tiny.gds")
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("stray")
    layout.write(str(gds))
    result = run(pytestconfig, gds, tmp_path / "tiny.lef")
    assert result.returncode == 1 and "name one with --cell" in result.stderr
    result = run(pytestconfig, gds, tmp_path / "tiny.lef", "--cell", "tiny")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^MACRO tiny$", (tmp_path / "tiny.lef").read_text(), re.MULTILINE)


def test_ring_is_split_into_pieces_without_holes(pytestconfig, tmp_path):
    gds, lef = draw(tmp_path / "tiny.gds"), tmp_path / "tiny.lef"
    layout = db.Layout()
    layout.read(str(gds))
    ring = db.Region(db.Box(10000, 8000, 16000, 14000)) - db.Region(db.Box(12000, 10000, 14000, 12000))
    layout.cell("tiny").shapes(layout.layer(50, 0)).insert(ring)
    layout.write(str(gds))

    assert run(pytestconfig, gds, lef).returncode == 0
    shapes = parse(lef)["obs"]["Metal4"]
    assert len(shapes) > 1
    assert (region(shapes) ^ ring).is_empty()
    assert region(shapes).area() == 36_000_000 - 4_000_000
