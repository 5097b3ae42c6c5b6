"""Plain ngspice runs of the project's decks on the kit's models."""

import os
import re
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ROOT = Path(__file__).resolve().parents[1]


def typical(params):
    """Return the header lines of a typical-corner run at 27 C with the given .param lines."""
    return [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        *params,
        f".include {STDCELLS}",
    ]


def expand(path, overrides=None):
    """Inline a deck's includes from the project, with overridden ones swapped and missing ones kept."""
    overrides = overrides or {}
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = overrides.get(words[1], ROOT / words[1])
            if target.exists():
                lines.extend(expand(target, overrides))
            else:
                lines.append(f".include {target}")
        else:
            lines.append(line)
    return lines


def run(tmp_path, deck, header):
    """Put header below the deck's title line, run it and return ({name: [values]}, log)."""
    (tmp_path / "run.sp").write_text("\n".join(deck[:1] + header + deck[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {OSDI}/psp103.osdi\nosdi {OSDI}/r3_cmc.osdi\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, result.stdout
